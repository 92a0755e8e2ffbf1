core_margin: drawn core's conductance against critical, bench bias

* ----------------------------------------------------------------------------
* core_margin.sp: core G/Gcrit at nominal bias, core alone
* ----------------------------------------------------------------------------

.include $ROOT/benches/iref.spice
.include $ROOT/benches/bvd.spice

.option method=trap

Vdd    VDD    0      {vdd}

* bench bias
* A copy of the bias cell's VT diode and VBN replica, always on, so the row
* judges the core alone. The boost fingers are held off through 1 kohm.
Xiref  VT     VDD    bench_iref
Xdio   VT     VT     0      0    sg13_lv_nmos w=2u l=1u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u
Rvtb   VTB    0      1k
Xmref  PG     VT     0      0    sg13_lv_nmos w=1u l=1u ng=1
+      ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xpdio  PG     PG     VDD    VDD  sg13_lv_pmos w=2u l=1u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpout  VBN    PG     VDD    VDD  sg13_lv_pmos w=2u l=1u ng=1
+      ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xrpl   VBN    VBN    RT     0    sg13_lv_nmos w=0.5u l=0.13u ng=1
+      ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xrt    RT     0      0      rhigh w=0.5u l=22u
Xcvbn  VBN    0             cap_cmim w=10u l=10u

* core
Xcore  XP     XN     VT     VTB  VBN  VDD  0      bawosc_core

* node loads
* Top-level wire estimate, plus 15 fF each for the detector and buffer inputs.
Cwxp   XP     0      20f
Cwxn   XN     0      20f
Cinp   XP     0      15f
Cinn   XN     0      15f

* resonator, with its link open for the admittance
Rlink  XP     XR     1e12
Xres   XR     XN     bawosc_bvd lm=82.8n vseed=0 tseed=100n

Iprobe XN     XP     dc 0 ac 1

.control
set num_threads=1
let w0 = 2*pi*2.53e9
let rm = sqrt(82.8e-9/50e-15)/1000
let c0 = 1e-12

op
ac lin 1 2.53e9 2.53e9
let y    = 1/(v(xp)-v(xn))
let cl   = imag(y)/w0 + c0
let gnom = -real(y)/(rm*w0*w0*cl*cl)
if ( gnom > 0 )
  echo "gratio_nom = $&gnom"
end
.endc
.end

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

* detector and buffer inputs
* One pad's shunt resistor and capacitor as the pad_load bench reads them,
* with EN high and DET_EN low, picked by the corner's supply. They come from
*   signoff sim signoff/bawosc.toml pad_load --corner slow|typ|fast
* corner   vdd (V)   pad_r_kohm   pad_c_ff
* slow     1.08      19.626       35.863
* typ      1.2       18.423       35.004
* fast     1.32      15.399       34.024
.param pad_r = {vdd < 1.14 ? 19.626e3 : (vdd < 1.26 ? 18.423e3 : 15.399e3)}
.param pad_c = {vdd < 1.14 ? 35.863e-15 : (vdd < 1.26 ? 35.004e-15 : 34.024e-15)}

* Each resistor returns through 100 pF, so it draws none of the pad's bias,
* as the AC-coupled inputs draw none.
Rinp   XP     RP     {pad_r}
Cbp    RP     0      100p
Cinp   XP     0      {pad_c}
Rinn   XN     RN     {pad_r}
Cbn    RN     0      100p
Cinn   XN     0      {pad_c}

* wire estimate as on the top level
Cwxp   XP     0      20f
Cwxn   XN     0      20f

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

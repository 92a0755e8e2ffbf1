pad_load: detector and buffer inputs on the pads at 2.53 GHz

* ----------------------------------------------------------------------------
* pad_load.sp: admittance of the pad loads at 2.53 GHz
* ----------------------------------------------------------------------------

.include $ROOT/benches/iref.spice
.include $ROOT/benches/bvd.spice

.param link_loads = 1m

.option method=trap

* supplies and controls
Vdd    VDD    0      {vdd}
Ven    ENS    0      {vdd}
Ren    ENS    EN     1k
Vboost BOOSTS 0      0
Rboost BOOSTS BOOST  1k
Vdeten DETENS 0      0
Rdeten DETENS DET_EN 1k

* bias and core
Xiref  IREF   VDD    bench_iref
Xbias  IREF   EN     BOOST  VT     VTB    VBN    VDD  0  bawosc_bias
Xcore  XP     XN     VT     VTB    VBN    VDD    0       bawosc_core

* wire estimate as on the top level
Cwxp   XP     0      20f
Cwxn   XN     0      20f

* detector and buffer, linked or not
* Linking leaves the core's operating point unmoved, as both inputs are AC-coupled.
Rloadp XP     LP     {link_loads}
Rloadn XN     LN     {link_loads}
Xdet   LP     LN     VT     DET_EN DET    VDD    0       bawosc_det
Cdet   DET    0      2f
Xbuf   LP     LN     VT     EN     CLK    CLKB   VDD  0  bawosc_buf
Cclk   CLK    0      20f
Cclkb  CLKB   0      20f

* resonator, link open
Rlink  XP     XR     1e12
Xres   XR     XN     bawosc_bvd lm=82.8n

* admittance probe
Iprobe XN     XP     dc 0 ac 1

.control
set num_threads=1
let w0 = 2*pi*2.53e9
let rm = sqrt(82.8e-9/50e-15)/1000
let c0 = 1e-12

* ----------------------------------------------------------------------------
* Pads with the loads linked, then open
* ----------------------------------------------------------------------------

* Each analysis opens a new plot, so the linked admittance is carried over
* as strings.
op
ac lin 1 2.53e9 2.53e9
let y = 1/(v(xp)-v(xn))
let g = real(y)
let b = imag(y)
set glinked = "$&g"
set blinked = "$&b"

alterparam link_loads = 1e12
reset
op
ac lin 1 2.53e9 2.53e9
let y     = 1/(v(xp)-v(xn))
let gd    = $glinked - real(y)
let bd    = $blinked - imag(y)
let cl    = $blinked/w0 + c0
let gcrit = rm*w0*w0*cl*cl

* ----------------------------------------------------------------------------
* Load admittance and per-pad equivalents
* ----------------------------------------------------------------------------

* Every real load carries tens of fF, so a difference under 1 fF means the
* loads never reached the pads and nothing is printed.
let cload = 1e15*bd/w0
if cload > 1
  let gload = 1e6*gd
  let rpad  = 1e-3/(2*gd)
  let cpad  = 2*cload
  let share = gd/gcrit
  echo "load_g_us = $&gload"
  echo "load_c_ff = $&cload"
  echo "pad_r_kohm = $&rpad"
  echo "pad_c_ff = $&cpad"
  echo "load_share = $&share"
end
.endc
.end

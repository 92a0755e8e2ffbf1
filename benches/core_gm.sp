core_gm: negative conductance margin and amplitude of the core

* ----------------------------------------------------------------------------
* core_gm.sp: core conductance against critical, and amplitude
* ----------------------------------------------------------------------------

.include $ROOT/benches/iref.spice
.include $ROOT/benches/bvd.spice

.param boost_on = 0
.param link     = 1e12

.option method=trap

* supplies and controls
* The dc values hold the analog operating points, and the transient starts
* from the enable edge.
Vdd    VDD    0      {vdd}
Ven    ENS    0      dc {vdd} pulse(0 {vdd} 0 100p 100p 1 2)
Ren    ENS    EN     1k
Vboost BOOSTS 0      dc {vdd*boost_on} pulse(0 0 0 100p 100p 1 2)
Rboost BOOSTS BOOST  1k
Vdeten DETENS 0      dc {vdd*boost_on} pulse(0 0 0 100p 100p 1 2)
Rdeten DETENS DET_EN 1k

* bias and core
Xiref  IREF   VDD    bench_iref
Xbias  IREF   EN     BOOST  VT  VTB  VBN  VDD  0  bawosc_bias
Xcore  XP     XN     VT     VTB VBN  VDD  0      bawosc_core

* detector and buffer
* The detector is armed in the boosted case, as in a wake, and off at
* nominal bias, where the sequencer has dropped DET_EN.
Xdet   XP     XN     VT     DET_EN DET  VDD  0      bawosc_det
Cdet   DET    0      2f
Xbuf   XP     XN     VT     EN     CLK  CLKB VDD  0  bawosc_buf
Cclk   CLK    0      20f
Cclkb  CLKB   0      20f

* wire estimate as on the top level
Cwxp   XP     0      20f
Cwxn   XN     0      20f

* resonator
* The seed starts the envelope near its final value, so the amplitude
* settles within the run. The link is open for the admittance.
Rlink  XP     XR     {link}
Xres   XR     XN     bawosc_bvd lm=82.8n vseed=12 tseed=100n

* admittance probe, open in the transient
Iprobe XN     XP     dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Differential admittance at 2.53 GHz
* ----------------------------------------------------------------------------
let w0 = 2*pi*2.53e9
let rm = sqrt(82.8e-9/50e-15)/1000
let c0 = 1e-12

op
ac lin 1 2.53e9 2.53e9
let y    = 1/(v(xp)-v(xn))
let cl   = imag(y)/w0 + c0
let gnom = -real(y)/(rm*w0*w0*cl*cl)
set nominal = "$&gnom"

alterparam boost_on = 1
reset
op
ac lin 1 2.53e9 2.53e9
let y      = 1/(v(xp)-v(xn))
let cl     = imag(y)/w0 + c0
let gboost = -real(y)/(rm*w0*w0*cl*cl)

echo "gratio_nom = $nominal"
echo "gratio_boost = $&gboost"

* ----------------------------------------------------------------------------
* Amplitude at nominal bias
* ----------------------------------------------------------------------------
alterparam boost_on = 0
alterparam link = 1m
reset
save v(xp) v(xn)
tran 4p 300n 0 4p
let vd = v(xp)-v(xn)
meas tran vmax max vd from=290n to=300n
meas tran vmin min vd from=290n to=300n
meas tran emax max vd from=240n to=250n
meas tran emin min vd from=240n to=250n
if ( vmax > 0 ) and ( vmin < 0 )
  let amplitude = (vmax-vmin)/2*1000
  let earlier   = (emax-emin)/2*1000
  echo "amplitude_mv = $&amplitude"
  echo "amplitude_50ns_before_mv = $&earlier"
end
.endc
.end

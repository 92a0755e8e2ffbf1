noise: phase noise estimate of the core from .noise

* ----------------------------------------------------------------------------
* noise.sp: Leeson-type phase noise estimate at 100 kHz offset
* ----------------------------------------------------------------------------

* This is an estimate from the small-signal noise of the core at its bias
* point, because ngspice has no periodic noise analysis. Cyclostationary
* folding and flicker upconversion are not included.
*
*   L(df) = 10 log10( in2 / (A^2 (2 pi df S)^2) )
*
*   in2  differential noise current density across XP-XN at 2.53 GHz, from
*        the core plus the resonator loss 4kT Gcrit
*   S    susceptance slope of the loaded resonator, CL + 2 Lm w0^2 CL^2
*   A    differential peak amplitude, taken as the 300 mV minimum
*
* This is Leeson's form with the resonator setting the loaded Q.

.include $ROOT/benches/iref.spice

* supplies and controls
Vdd    VDD    0      {vdd}
Ven    ENS    0      dc {vdd} pulse(0 {vdd} 0 100p 100p 1 2)
Ren    ENS    EN     1k
Vboost BOOSTS 0      dc 0
Rboost BOOSTS BOOST  1k

* bias and core at nominal
Xiref  IREF   VDD    bench_iref
Xbias  IREF   EN     BOOST  VT  VTB  VBN  VDD  0  bawosc_bias
Xcore  XP     XN     VT     VTB VBN  VDD  0      bawosc_core

* node loads
* Wire estimate as on the top level, plus 15 fF each standing in for the
* detector and buffer inputs until those cells join this bench.
Cwxp   XP     0      20f
Cwxn   XN     0      20f
Cinp   XP     0      15f
Cinn   XN     0      15f

Iprobe XN     XP     dc 0 ac 1

* resistor noise check
* A poly resistor beside an ideal one, each fed alone, so the deck can see
* that the kit's resistors make thermal noise before it trusts .noise.
Ipoly  0      NPOLY  dc 0 ac 1
XRpoly NPOLY  0      0      rhigh w=0.5u l=16u
Iideal 0      NIDEAL dc 0 ac 1
Rideal NIDEAL 0      20k

.control
set num_threads=1
let w0 = 2*pi*2.53e9
let lm = 82.8e-9
let rm = sqrt(lm/50e-15)/1000
let c0 = 1e-12
let df = 100e3
let a  = 0.3

* ----------------------------------------------------------------------------
* Resistor noise check at 1 MHz
* ----------------------------------------------------------------------------
op
ac lin 1 1e6 1e6
let rpoly  = real(v(npoly))
let rideal = real(v(nideal))
set rpoly  = "$&rpoly"
set rideal = "$&rideal"

noise v(npoly) ipoly lin 1 1e6 1e6
let npoly = inoise_spectrum^2*$rpoly
set npoly = "$&npoly"

noise v(nideal) iideal lin 1 1e6 1e6
let fourkt = inoise_spectrum^2*$rideal
let ratio  = $npoly/fourkt
set fourkt = "$&fourkt"
set ratio  = "$&ratio"
echo "resistor_noise_ratio = $ratio"

* ----------------------------------------------------------------------------
* Core admittance and noise at 2.53 GHz
* ----------------------------------------------------------------------------
ac lin 1 2.53e9 2.53e9
let y  = 1/(v(xp)-v(xn))
let cl = imag(y)/w0 + c0
let gc = rm*w0*w0*cl*cl
let s  = cl + 2*lm*w0*w0*cl*cl
set gc = "$&gc"
set s  = "$&s"

noise v(xp,xn) iprobe lin 1 2.53e9 2.53e9
let in2 = inoise_spectrum^2 + $fourkt*$gc
let pn  = 10*log10(in2/(a*a*(2*pi*df*$s)^2))
let inoise_pa = sqrt(in2)*1e12
echo "noise_current_pa = $&inoise_pa"

* Thermal noise within 20 % of an ideal resistor, or no figure.
if ( $ratio > 0.8 ) and ( $ratio < 1.2 )
  echo "phase_noise_dbc = $&pn"
end
.endc
.end

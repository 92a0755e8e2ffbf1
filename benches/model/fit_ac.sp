model_fit ac: admittance of core and loads at 2.53 GHz, nominal and boost

* ----------------------------------------------------------------------------
* fit_ac.sp: small-signal admittance across XP and XN
* ----------------------------------------------------------------------------

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/iref.spice

.param boost_on = 0

* supply and controls
Vsup    vsup   0      {vdd}
Rsup    vsup   vdd    0.5
Venable en0    0      {vdd}
Ren     en0    en     1k
Vboost  boost0 0      {vdd*boost_on}
Rboost  boost0 boost  1k
Vdeten  deten0 0      {vdd*boost_on}
Rdeten  deten0 det_en 1k

* circuit and its loads
Xref    iref   vdd    bench_iref
Xdut    vdd 0 iref en boost det_en det xp xn clkp clkn bawosc_top
Cclk    clkp   0      20f
Cclkb   clkn   0      20f
Cdet    det    0      2f

* differential drive
Vdrive  drive  xn     dc 0 ac 1
Rdrive  drive  sense  10
Vsense  sense  xp     0

.control
set num_threads=1
op
ac lin 1 2.53e9 2.53e9
let y = i(vsense)/(v(xp)-v(xn))
let g = real(y)
let b = imag(y)
echo "nominal_g = $&g"
echo "nominal_b = $&b"

alterparam boost_on = 1
reset
op
ac lin 1 2.53e9 2.53e9
let y = i(vsense)/(v(xp)-v(xn))
let g = real(y)
let b = imag(y)
echo "boost_g = $&g"
echo "boost_b = $&b"
.endc
.end

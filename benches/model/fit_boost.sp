model_fit boost: boosted conductance against amplitude

* ----------------------------------------------------------------------------
* fit_boost.sp: boosted amplitude steps from the enabled operating point
* ----------------------------------------------------------------------------

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/iref.spice

.param fosc = 2.53e9

* supply and controls
* EN, BOOST and DET_EN are high from the start, so the steps begin at the
* boosted operating point with the detector armed, as late in a wake.
Vsup    vsup   0      {vdd}
Rsup    vsup   vdd    0.5
Venable en0    0      {vdd}
Ren     en0    en     1k
Vboost  boost0 0      {vdd}
Rboost  boost0 boost  1k
Vdeten  deten0 0      {vdd}
Rdeten  deten0 det_en 1k

* circuit and its loads
Xref    iref   vdd    bench_iref
Xdut    vdd 0 iref en boost det_en det xp xn clkp clkn bawosc_top
Cclk    clkp   0      20f
Cclkb   clkn   0      20f
Cdet    det    0      2f

* differential drive, 20 mV for 20 ns, then six steps of 15 ns
Vlevel  level  0      pwl(0 0.02 20n 0.02 20.1n 0.15 35n 0.15 35.1n 0.35
+                         50n 0.35 50.1n 0.55 65n 0.55 65.1n 0.75
+                         80n 0.75 80.1n 0.95 95n 0.95 95.1n 1.15)
Bdrive  drive  xn     V = v(level)*sin(6.283185307*{fosc}*time)
Rdrive  drive  sense  10
Vsense  sense  xp     0

.option method=trap
.tran 1p 110n 0 4p

.control
set num_threads=1
save v(xp) v(xn) i(vsense) v(level)
run
wrdata fit_boost.txt v(xp)-v(xn) i(vsense) v(level)
.endc
.end

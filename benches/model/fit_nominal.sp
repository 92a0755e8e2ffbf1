model_fit nominal: boost release, then conductance against amplitude

* ----------------------------------------------------------------------------
* fit_nominal.sp: boost release and nominal amplitude steps
* ----------------------------------------------------------------------------

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/iref.spice

.param fosc = 2.53e9

* supply and controls
* The operating point holds the boosted bias, and BOOST falls at 30 ns.
Vsup    vsup   0      {vdd}
Rsup    vsup   vdd    0.5
Venable en0    0      {vdd}
Ren     en0    en     1k
Vboost  boost0 0      pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rboost  boost0 boost  1k
Vdeten  deten0 0      0
Rdeten  deten0 det_en 1k

* circuit and its loads
Xref    iref   vdd    bench_iref
Xdut    vdd 0 iref en boost det_en det xp xn clkp clkn bawosc_top
Cclk    clkp   0      20f
Cclkb   clkn   0      20f
Cdet    det    0      2f

* differential drive, 20 mV through the release, then six steps of 15 ns
Vlevel  level  0      pwl(0 0.02 80n 0.02 80.1n 0.1 95n 0.1 95.1n 0.25
+                         110n 0.25 110.1n 0.4 125n 0.4 125.1n 0.55
+                         140n 0.55 140.1n 0.7 155n 0.7 155.1n 0.9)
Bdrive  drive  xn     V = v(level)*sin(6.283185307*{fosc}*time)
Rdrive  drive  sense  10
Vsense  sense  xp     0

.option method=trap
.tran 1p 170n 0 4p

.control
set num_threads=1
save v(xp) v(xn) i(vsense) v(level)
run
wrdata fit_nominal.txt v(xp)-v(xn) i(vsense) v(level)
.endc
.end

model_fit enable: conductance from the enable edge through the detector's blanking

* ----------------------------------------------------------------------------
* fit_enable.sp: enable edge and boosted small-signal conductance
* ----------------------------------------------------------------------------

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/iref.spice

.param fosc = 2.53e9

* supply and controls
* EN and BOOST rise together, and DET_EN follows after the sequencer's
* blanking, as in the wake.
Vsup    vsup   0      {vdd}
Rsup    vsup   vdd    0.5
Venable en0    0      pwl(0 0 5n 0 5.1n {vdd})
Ren     en0    en     1k
Vboost  boost0 0      pwl(0 0 5n 0 5.1n {vdd})
Rboost  boost0 boost  1k
Vdeten  deten0 0      pwl(0 0 190n 0 190.1n {vdd})
Rdeten  deten0 det_en 1k

* circuit and its loads
Xref    iref   vdd    bench_iref
Xdut    vdd 0 iref en boost det_en det xp xn clkp clkn bawosc_top
Cclk    clkp   0      20f
Cclkb   clkn   0      20f
Cdet    det    0      2f

* differential drive, 20 mV
Vlevel  level  0      0.02
Bdrive  drive  xn     V = v(level)*sin(6.283185307*{fosc}*time)
Rdrive  drive  sense  10
Vsense  sense  xp     0

.option method=trap
.tran 1p 220n 0 4p

.control
set num_threads=1
save v(xp) v(xn) i(vsense) v(level)
run
wrdata fit_enable.txt v(xp)-v(xn) i(vsense) v(level)
.endc
.end

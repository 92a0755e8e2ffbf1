* pushing: oscillation frequency at three supplies

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/seeds.spice

.param vrun=1.2

Vsup    vsup  0     {vrun}
Rsup    vsup  vdd   0.5
Venable en0   0     {vrun}
Ren     en0   en    1k
Vboost  boost0 0    0
Rboost  boost0 boost 1k
Vdeten  deten0 0    0
Rdeten  deten0 det_en 1k
Cdet    det   0     2f

* Each run starts at the enabled operating point, and the resonator is
* seeded 1 ns in at the settled amplitude, so the frequency is read on a
* settled oscillator. The seed follows the run supply through vdd.
Xosc    vdd en boost det_en det xp xn clkp clkn bench_oscillator vseed={pushing_seed} tseed=1n

.option method=trap
.tran 1p 151n 0 4p

* The reference source follows vdd, so vdd moves with the run supply too.
.control
set num_threads=1
save v(xp) v(xn)
alterparam vrun=1.08
alterparam vdd=1.08
reset
run
wrdata pushing_1080.txt v(xp)-v(xn)
alterparam vrun=1.2
alterparam vdd=1.2
reset
run
wrdata pushing_1200.txt v(xp)-v(xn)
alterparam vrun=1.32
alterparam vdd=1.32
reset
run
wrdata pushing_1320.txt v(xp)-v(xn)
.endc
.end

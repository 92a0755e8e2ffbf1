* wake_seed_minus: typical wake from a negative seed

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice
.include $ROOT/benches/seq.spice
.include $ROOT/benches/harness.spice

.param ten=20n

* supply and stimuli
Vsup    vsup  0     {vdd}
Rsup    vsup  vdd   0.5
Venable en0   0     pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren     en0   en    1k
Vclock  clk0  0     pulse(0 {vdd} 7n 100p 100p 15.525n 31.25n)
Rclock  clk0  clk   100

* circuit
Xosc    vdd en boost det_en det xp xn clkp clkn bench_oscillator vseed=-0.3m tseed={ten}
Xseq    clk en det boost det_en ready timeout vdd bench_seq

.option method=trap
.tran 1p 2.2u 0 4p

.control
set num_threads=1
save v(xp) v(xn) v(clkp) v(boost) v(timeout) v(en)
run
wrdata wake.txt v(xp)-v(xn) v(clkp) v(boost) v(timeout) v(en)
.endc
.end

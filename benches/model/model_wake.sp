model_wake: wake of the amplifier and detector models on the resonator

* ----------------------------------------------------------------------------
* model_wake.sp: resonator, models and the sequencer in Icarus
* ----------------------------------------------------------------------------

* The models' cards come from the fit at the same corner. The supply,
* enable, clock and seed are those of the transistor wake.
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/seq.spice

.param ten   = 20n
.param vseed = 0.3m
.param iseed = 0

* supply and stimuli
Vsup    vsup  0     {vdd}
Rsup    vsup  vdd   0.5
Venable en0   0     pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren     en0   en    1k
Vclock  clk0  0     pulse(0 {vdd} 7n 100p 100p 15.525n 31.25n)
Rclock  clk0  clk   100

* resonator, models and sequencer
* The pads see only capacitors at dc, so each gets 1 Gohm to ground. Without
* it the operating point is singular and the fallback can leave a
* differential charge far larger than the seed.
Xres    xp    xn    bawosc_bvd vseed={vseed} iseed={iseed} tseed={ten}
Rdcp    xp    0     1g
Rdcn    xn    0     1g
Namp    xp    xn    en boost amplifier
Ndet    xp    xn    det_en det vdd detector
Xseq    clk   en    det boost det_en ready timeout vdd bench_seq

.option method=trap
.tran 1p 2.2u 0 4p

.control
set num_threads=1
save v(xp) v(xn) v(boost) v(timeout) v(en)
run
wrdata model_wake.txt v(xp)-v(xn) v(boost) v(timeout) v(en)
.endc
.end

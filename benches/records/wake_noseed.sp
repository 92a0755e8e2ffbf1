* wake_noseed: symmetric wake with no kT/C seed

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
Vhalf   half  0     {vdd/2}

* circuit, seed at zero
Xosc    vdd en boost det_en det xp xn clkp clkn bench_oscillator vseed=0 tseed={ten}
Xseq    clk en det boost det_en ready timeout vdd bench_seq

.option method=trap
.tran 1p 3.2u 0 4p

* DET must stay low through the common-mode fall at enable. Every figure is
* a measure of its own, so a missing edge voids nothing else.
.control
set num_threads=1
save v(half) v(xp) v(xn) v(det) v(boost) v(timeout) v(ready)
run
let vdiff = v(xp) - v(xn)
meas tran det_max     max v(det)
meas tran swing_max   max vdiff
meas tran timeout_max max v(timeout)
meas tran ready_max   max v(ready)
meas tran release_at  when v(boost)=v(half) fall=1
.endc
.end

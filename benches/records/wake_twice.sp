* wake_twice: two wakes with 1 us disabled between them

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice
.include $ROOT/benches/seq.spice
.include $ROOT/benches/harness.spice

.param ten=20n
.param toff=1.52u
.param tsecond=2.52u

* supply and stimuli
Vsup    vsup  0     {vdd}
Rsup    vsup  vdd   0.5
Venable en0   0     pwl(0 0 {ten} 0 {ten+100p} {vdd} {toff} {vdd} {toff+100p} 0 {tsecond} 0 {tsecond+100p} {vdd})
Ren     en0   en    1k
Vclock  clk0  0     pulse(0 {vdd} 7n 100p 100p 15.525n 31.25n)
Rclock  clk0  clk   100
Vhalf   half  0     {vdd/2}

* circuit
Xosc    vdd en boost det_en det xp xn clkp clkn bench_oscillator vseed=0.3m tseed={ten}
Xseq    clk en det boost det_en ready timeout vdd bench_seq

.option method=trap
.tran 1p 4.0u 0 4p

* The second wake starts from what is left of the first oscillation after
* 1 us of ring-down, with no new seed. Every figure is a measure of its own.
.control
set num_threads=1
save v(half) v(boost) v(timeout) v(ready)
run
meas tran first_release  when v(boost)=v(half) fall=1
meas tran second_release when v(boost)=v(half) fall=1 td=2.52u
meas tran timeout_max    max v(timeout)
meas tran ready_first    find v(ready) at=1.5u
meas tran ready_second   find v(ready) at=3.99u
.endc
.end

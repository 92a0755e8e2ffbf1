* standby: supply current while disabled

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice
.include $ROOT/benches/harness.spice

* The reference source sits on the measured supply, so its current counts.
Vsup    vsup  0     {vdd}
Rsup    vsup  vdd   0.5
Venable en0   0     0
Ren     en0   en    1k
Vboost  boost0 0    0
Rboost  boost0 boost 1k
Vdeten  deten0 0    0
Rdeten  deten0 det_en 1k
Cdet    det   0     2f

Xosc    vdd en boost det_en det xp xn clkp clkn bench_oscillator vseed=0 tseed=0

* Taken from a transient after settling, because a failed operating point
* would fall back to a transient one and hide floating nodes.
.tran 100p 2u 0 1n

.control
set num_threads=1
save i(vsup)
run
meas tran istandby avg i(vsup) from=1.5u to=2u
if length(istandby) > 0
  let current = -1e9*istandby
  echo "current_na = $&current"
end
.endc
.end

* supply: current at nominal bias while oscillating

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice
.include $ROOT/benches/harness.spice

* The motional capacitor holds about 11 V at full swing, so a 10 V seed
* starts the resonator near its final amplitude.
Vsup    vsup  0     {vdd}
Rsup    vsup  vdd   0.5
Venable en0   0     pwl(0 0 2n 0 2.1n {vdd})
Ren     en0   en    1k
Vboost  boost0 0    0
Rboost  boost0 boost 1k
Vdeten  deten0 0    0
Rdeten  deten0 det_en 1k
Cdet    det   0     2f

Xosc    vdd en boost det_en det xp xn clkp clkn bench_oscillator vseed=10 tseed=2n

.option method=trap
.tran 1p 400n 0 4p

.control
set num_threads=1
save i(vsup) v(xp) v(xn)
run
meas tran isup avg i(vsup) from=300n to=400n
let vdiff = v(xp)-v(xn)
meas tran swing pp vdiff from=380n to=400n
if length(isup) > 0
  let current = -1e3*isup
  echo "current_ma = $&current"
end
if length(swing) > 0
  let peak = 500*swing
  echo "amplitude_mv = $&peak"
end
.endc
.end

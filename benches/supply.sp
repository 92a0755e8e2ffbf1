* supply: current at nominal bias on a settled oscillator

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice
.include $ROOT/benches/harness.spice

.include $ROOT/benches/seeds.spice

* ---------------------------------------------------------------------------
* Supply, controls and oscillator
* ---------------------------------------------------------------------------

* Started at the enabled operating point with the detector off, and seeded
* 1 ns in at the corner's settled amplitude, as the duty bench is. The
* reference source sits on the measured supply, so its current counts.
Vsup    vsup   0      {vdd}
Rsup    vsup   vdd    0.5
Venable en0    0      {vdd}
Ren     en0    en     1k
Vboost  boost0 0      0
Rboost  boost0 boost  1k
Vdeten  deten0 0      0
Rdeten  deten0 det_en 1k
Cdet    det    0      2f

Xosc    vdd en boost det_en det xp xn clk clkb bench_oscillator vseed={settled_seed} tseed=1n

.option method=trap
.tran 1p 81n 0 4p

.control
set num_threads=1
save i(vsup) v(xp) v(xn)

* ---------------------------------------------------------------------------
* Current and amplitude over the last 20 ns
* ---------------------------------------------------------------------------

run
let diff = v(xp) - v(xn)
meas tran isup avg i(vsup) from=61n to=81n
meas tran swing pp diff from=61n to=81n
meas tran early pp diff from=61n to=66n
meas tran late pp diff from=76n to=81n

* A let whose right side names a missing vector keeps the old value, so
* each count starts from zero.
let found = 0
let found = length(isup)
if found = 1
  let current = -1e3*isup
  echo "current_ma = $&current"
end

let found = 0
let found = length(swing)
if found = 1
  let peak = 500*swing
  echo "amplitude_mv = $&peak"
end

let found = 0
let found = length(early) + length(late)
if found = 2
  let change = 100*abs(late - early)/early
  echo "amplitude_change_pct = $&change"
end
.endc
.end

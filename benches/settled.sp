* settled: envelope drift of a seeded oscillator, for the settled seeds

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice
.include $ROOT/benches/harness.spice

.param seed_try = 10

* ---------------------------------------------------------------------------
* Supply, controls and oscillator
* ---------------------------------------------------------------------------

* Started at the enabled operating point and seeded with seed_try on Cm 1 ns
* in, as the duty bench is.
Vsup    vsup   0      {vdd}
Rsup    vsup   vdd    0.5
Venable en0    0      {vdd}
Ren     en0    en     1k
Vboost  boost0 0      0
Rboost  boost0 boost  1k
Vdeten  deten0 0      0
Rdeten  deten0 det_en 1k
Cdet    det    0      2f

Xosc    vdd en boost det_en det xp xn clk clkb bench_oscillator vseed={seed_try} tseed=1n

.option method=trap
.tran 1p 81n 0 4p

* ---------------------------------------------------------------------------
* Envelope drift
* ---------------------------------------------------------------------------

* The envelope relaxes to its settled amplitude far more slowly than the
* resonator's own 2 Lm/Rm, so the settled seed is found as the seed whose
* envelope does not drift (scripts/seeds.py), not extrapolated from one run.
* The windows are the duty bench's.
.control
set num_threads=1
save v(xp) v(xn)
run
let diff = v(xp) - v(xn)
meas tran early pp diff from=61n to=66n
meas tran late pp diff from=76n to=81n
let found = 0
let found = length(early) + length(late)
if found = 2
  let amplitude = 500*late
  let drift = 100*(late - early)/late
  echo "amplitude_mv = $&amplitude"
  echo "drift_pct = $&drift"
end
.endc
.end

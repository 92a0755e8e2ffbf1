* settled: settled amplitude and seed of the seeded benches

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice
.include $ROOT/benches/harness.spice

* ---------------------------------------------------------------------------
* Supply, controls and oscillator
* ---------------------------------------------------------------------------

* Started at the enabled operating point and seeded with 10 V on Cm 1 ns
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

Xosc    vdd en boost det_en det xp xn clk clkb bench_oscillator vseed=10 tseed=1n

.option method=trap
.tran 1p 81n 0 4p

* ---------------------------------------------------------------------------
* Settled amplitude and seed
* ---------------------------------------------------------------------------

* The envelope of a current-limited oscillator relaxes to its settled
* amplitude with the resonator's own time constant 2 Lm/Rm, so two points
* 25 ns apart give the settled amplitude. Lm and Rm are read from the
* resonator instance.
.control
set num_threads=1
save v(xp) v(xn) v(xosc.xres.nm2) v(xosc.xres.nm3)
run
let diff = v(xp) - v(xn)
let motional = v(xosc.xres.nm2) - v(xosc.xres.nm3)
meas tran second pp diff from=46n to=56n
meas tran third pp diff from=71n to=81n
meas tran cm pp motional from=71n to=81n
let lm = @l.xosc.xres.lm[inductance]
let rm = @r.xosc.xres.rm[resistance]
let found = 0
let found = length(second) + length(third) + length(cm) + length(lm) + length(rm)
if found = 5
  let tau = 2*lm/rm
  let tau_ns = 1e9*tau
  let ratio = exp(-25e-9/tau)
  let settled = third + (third - second)*ratio/(1 - ratio)
  let seed = cm/2*settled/third
  let estimate = 500*settled
  echo "envelope_tau_ns = $&tau_ns"
  echo "settled_amplitude_mv = $&estimate"
  echo "seed_v = $&seed"
end
.endc
.end

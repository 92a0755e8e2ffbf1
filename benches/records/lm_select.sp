* lm_select: oscillation frequency at half the benches' step

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice
.include $ROOT/benches/harness.spice

* supply and nominal bias
Vsup    vsup   0      {vdd}
Rsup    vsup   vdd    0.5
Venable en0    0      pwl(0 0 2n 0 2.1n {vdd})
Ren     en0    en     1k
Vboost  boost0 0      0
Rboost  boost0 boost  1k
Vdeten  deten0 0      0
Rdeten  deten0 det_en 1k
Cdet    det    0      2f

Xosc    vdd en boost det_en det xp xn clkp clkn bench_oscillator vseed=10 tseed=2n

* Half the 4 ps step of the other benches, so the trapezoidal warp is a
* quarter of theirs.
.option method=trap
.tran 0.5p 500n 0 2p

.control
set num_threads=1
save v(xp) v(xn)
run
let vdiff = v(xp) - v(xn)
meas tran first when vdiff=0 rise=1 td=400n
meas tran last  when vdiff=0 rise=201 td=400n
if length(first) + length(last) = 2
  let freq = 200/(last - first)/1e6
  echo "frequency_mhz = $&freq"
end
.endc
.end

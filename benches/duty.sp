* duty: buffer duty cycle on a settled oscillator

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice
.include $ROOT/benches/harness.spice

.include $ROOT/benches/seeds.spice

* ---------------------------------------------------------------------------
* Supply, controls and oscillator
* ---------------------------------------------------------------------------

* EN is high from the start, so the run begins at the enabled operating
* point with the bias and the pads' common mode up. The resonator is seeded
* 1 ns in at the corner's settled amplitude from seeds.spice.
Vsup    vsup   0      {vdd}
Rsup    vsup   vdd    0.5
Venable en0    0      {vdd}
Ren     en0    en     1k
Vboost  boost0 0      0
Rboost  boost0 boost  1k
Vdeten  deten0 0      0
Rdeten  deten0 det_en 1k
Cdet    det    0      2f
Vhalf   half   0      {vdd/2}

Xosc    vdd en boost det_en det xp xn clk clkb bench_oscillator vseed={settled_seed} tseed=1n

.option method=trap
.tran 1p 81n 0 4p

.control
set num_threads=1
save v(clk) v(clkb) v(half) v(xp) v(xn)

* ---------------------------------------------------------------------------
* Amplitude change, duty cycle and swing over the last 20 ns
* ---------------------------------------------------------------------------

run
let diff = v(xp) - v(xn)
meas tran early pp diff from=61n to=66n
meas tran late pp diff from=76n to=81n
if length(early) > 0
  if length(late) > 0
    let change = 100*abs(late - early)/early
    echo "amplitude_change_pct = $&change"
  end
end

* The high time is taken from the first rising and first falling crossing
* after the window opens, wrapped by one period where the fall comes
* first, and averaged with the same pair 40 periods later.
meas tran pr1 when v(clk)=v(half) rise=1 td=61n
meas tran pr2 when v(clk)=v(half) rise=41 td=61n
meas tran pf1 when v(clk)=v(half) fall=1 td=61n
meas tran pf2 when v(clk)=v(half) fall=41 td=61n
meas tran nr1 when v(clkb)=v(half) rise=1 td=61n
meas tran nr2 when v(clkb)=v(half) rise=41 td=61n
meas tran nf1 when v(clkb)=v(half) fall=1 td=61n
meas tran nf2 when v(clkb)=v(half) fall=41 td=61n

* A let whose right side names a missing vector keeps the old value, so
* each count starts from zero.
let found = 0
let found = length(pr1) + length(pr2) + length(pf1) + length(pf2)
let found = found + length(nr1) + length(nr2) + length(nf1) + length(nf2)
if found = 8
  let period = (pr2 - pr1)/40
  let high   = (pf1 + pf2 - pr1 - pr2)/2
  if high < 0
    let high = high + period
  end
  let dclk  = 100*high/period
  let period = (nr2 - nr1)/40
  let high   = (nf1 + nf2 - nr1 - nr2)/2
  if high < 0
    let high = high + period
  end
  let dclkb = 100*high/period
  echo "duty_clk_pct = $&dclk"
  echo "duty_clkb_pct = $&dclkb"
  let worst = dclk
  if abs(dclkb - 50) > abs(dclk - 50)
    let worst = dclkb
  end
  echo "duty_pct = $&worst"
end

* swing, highest low level and lowest high level of CLK and CLKB
meas tran plow min v(clk) from=61n to=81n
meas tran phigh max v(clk) from=61n to=81n
meas tran nlow min v(clkb) from=61n to=81n
meas tran nhigh max v(clkb) from=61n to=81n
meas tran halfref avg v(half) from=61n to=81n
let found = 0
let found = length(plow) + length(phigh) + length(nlow) + length(nhigh)
let found = found + length(halfref)
if found = 5
  let low  = plow
  if nlow > plow
    let low = nlow
  end
  let high = phigh
  if nhigh < phigh
    let high = nhigh
  end
  let lowpct  = 50*low/halfref
  let highpct = 50*high/halfref
  echo "swing_low_v = $&low"
  echo "swing_high_v = $&high"
  echo "swing_low_pct = $&lowpct"
  echo "swing_high_pct = $&highpct"
  let span = highpct - lowpct
  echo "swing_pct = $&span"
end
.endc
.end

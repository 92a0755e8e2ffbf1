* buffer_loop: loop gain of every resistor-feedback stage

.include $ROOT/cells/bawosc_bias.spice
.include $ROOT/cells/bawosc_core.spice
.include $ROOT/cells/bawosc_buf.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice

* ---------------------------------------------------------------------------
* Buffer on the core's operating point, three loops cut on one side
* ---------------------------------------------------------------------------

* The bias block and the core set VT and the pad level at each corner, as in
* the oscillator. Each loop of the XP side is cut between its feedback
* resistor and its stage input, with Middlebrook's voltage and current
* injection at the cut, so both sides of the cut keep their own loading.
* Only one injection is driven in each analysis.
Vsup    vdd    0      {vdd}
Ven     en0    0      {vdd}
Ren     en0    en     1k
Vboost  boost  0      0
Xref    iref   vdd    bench_iref
Xbias   iref en boost vt vtb vbn vdd 0   bawosc_bias
Xcore   xp xn vt vtb vbn vdd 0           bawosc_core
Xres    xp xn                            bawosc_bvd
Cwxp    xp     0      20f
Cwxn    xn     0      20f

Xbb     vt en vbp enb vdd 0              bawosc_buf_bias
Xcut    xp midp midn vbp in1 fb1 in2 fb2 in3 fb3 en enb clk  vdd vdd vdd 0  bawosc_buf_side
Xside   xn midn midp vbp an1 an1 an2 an2 an3 an3 en enb clkb vdd vdd vdd 0  bawosc_buf_side
Cclk    clk    0      20f
Cclkb   clkb   0      20f

Vinj1   fb1    in1    dc 0 ac 0
Iinj1   0      in1    dc 0 ac 0
Vinj2   fb2    in2    dc 0 ac 0
Iinj2   0      in2    dc 0 ac 0
Vinj3   fb3    in3    dc 0 ac 0
Iinj3   0      in3    dc 0 ac 0

* ---------------------------------------------------------------------------
* Two injections a loop and the worst phase margin
* ---------------------------------------------------------------------------

.control
set num_threads=1
save v(fb1) v(in1) i(vinj1) v(fb2) v(in2) i(vinj2) v(fb3) v(in3) i(vinj3)

* stage 1, voltage injection, then current injection
alter vinj1 acmag = 1
ac dec 40 1k 100g
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 40 1k 100g
alter iinj1 acmag = 0
let tv = -ac1.v(fb1)/ac1.v(in1)
let ti = -i(vinj1)/(1 + i(vinj1))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac dcgain find loopdb at=1k
meas ac fcross when loopdb=0 fall=1
if length(fcross) > 0
  meas ac phcross find loopph at=fcross
  if length(phcross) > 0
    let margin1 = 180 + phcross
    let cross = fcross/1e9
    echo "loop_dc_db_stage1 = $&dcgain"
    echo "crossover_ghz_stage1 = $&cross"
    echo "phase_margin_deg_stage1 = $&margin1"
  end
end

* stage 2, voltage injection, then current injection
alter vinj2 acmag = 1
ac dec 40 1k 100g
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 40 1k 100g
alter iinj2 acmag = 0
let tv = -ac3.v(fb2)/ac3.v(in2)
let ti = -i(vinj2)/(1 + i(vinj2))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac dcgain find loopdb at=1k
meas ac fcross when loopdb=0 fall=1
if length(fcross) > 0
  meas ac phcross find loopph at=fcross
  if length(phcross) > 0
    let margin2 = 180 + phcross
    let cross = fcross/1e9
    echo "loop_dc_db_stage2 = $&dcgain"
    echo "crossover_ghz_stage2 = $&cross"
    echo "phase_margin_deg_stage2 = $&margin2"
  end
end

* stage 3, voltage injection, then current injection
alter vinj3 acmag = 1
ac dec 40 1k 100g
alter vinj3 acmag = 0
alter iinj3 acmag = 1
ac dec 40 1k 100g
alter iinj3 acmag = 0
let tv = -ac5.v(fb3)/ac5.v(in3)
let ti = -i(vinj3)/(1 + i(vinj3))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac dcgain find loopdb at=1k
meas ac fcross when loopdb=0 fall=1
if length(fcross) > 0
  meas ac phcross find loopph at=fcross
  if length(phcross) > 0
    let margin3 = 180 + phcross
    let cross = fcross/1e9
    echo "loop_dc_db_stage3 = $&dcgain"
    echo "crossover_ghz_stage3 = $&cross"
    echo "phase_margin_deg_stage3 = $&margin3"
  end
end

* worst of the three, printed only when all three were found
let found = 0
if length(ac2.margin1) > 0
  let found = found + 1
end
if length(ac4.margin2) > 0
  let found = found + 1
end
if length(ac6.margin3) > 0
  let found = found + 1
end
if found = 3
  let worst = ac2.margin1
  if ac4.margin2 < worst
    let worst = ac4.margin2
  end
  if ac6.margin3 < worst
    let worst = ac6.margin3
  end
  echo "phase_margin_deg = $&worst"
end
.endc
.end

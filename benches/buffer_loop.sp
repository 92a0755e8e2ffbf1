* buffer_loop: loop gain of both resistor-feedback stages

.include $ROOT/cells/bawosc_buf.spice

* ---------------------------------------------------------------------------
* Two buffer sides at the core's operating point, one loop cut in each
* ---------------------------------------------------------------------------

* Each loop is cut between its feedback resistor and its stage input, with
* Middlebrook's voltage and current injection at the cut, so both sides of
* the cut keep their own loading. Side 1 has the first-stage loop open and
* side 2 the second-stage loop; the other loop stays closed in each.
Vsup    vdd    0      {vdd}
Ven     en0    0      {vdd}
Ren     en0    en     1k
Vpad    pad0   0      {vdd-0.55}
Rpad1   pad0   x1     1k
Rpad2   pad0   x2     1k

Xfirst  x1 in1 fb1 a2 a2 en out1 vdd 0 bawosc_buf_side
Vinj1   fb1    in1    dc 0 ac 1
Iinj1   0      in1    dc 0 ac 0
Cload1  out1   0      20f

Xsecond x2 a1 a1 in2 fb2 en out2 vdd 0 bawosc_buf_side
Vinj2   fb2    in2    dc 0 ac 1
Iinj2   0      in2    dc 0 ac 0
Cload2  out2   0      20f

* ---------------------------------------------------------------------------
* Two injections and the worst phase margin
* ---------------------------------------------------------------------------

.control
set num_threads=1
save v(fb1) v(in1) i(vinj1) v(fb2) v(in2) i(vinj2)
ac dec 40 1k 100g
alter vinj1 acmag = 0
alter iinj1 acmag = 1
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 40 1k 100g

* first stage
let tv = -ac1.v(fb1)/ac1.v(in1)
let ti = -i(vinj1)/(1 + i(vinj1))
let loop1 = (tv*ti - 1)/(tv + ti + 2)
let loopdb1 = db(loop1)
let loopph1 = 180/pi*cph(loop1)

* second stage
let tv = -ac1.v(fb2)/ac1.v(in2)
let ti = -i(vinj2)/(1 + i(vinj2))
let loop2 = (tv*ti - 1)/(tv + ti + 2)
let loopdb2 = db(loop2)
let loopph2 = 180/pi*cph(loop2)

meas ac dcgain1 find loopdb1 at=1k
meas ac fcross1 when loopdb1=0 fall=1
meas ac dcgain2 find loopdb2 at=1k
meas ac fcross2 when loopdb2=0 fall=1
let found = 0
if length(fcross1) > 0
  meas ac phcross1 find loopph1 at=fcross1
  let found = found + length(phcross1)
end
if length(fcross2) > 0
  meas ac phcross2 find loopph2 at=fcross2
  let found = found + length(phcross2)
end
if found = 2
  let margin1 = 180 + phcross1
  let margin2 = 180 + phcross2
  let cross1 = fcross1/1e9
  let cross2 = fcross2/1e9
  echo "loop_dc_db_first = $&dcgain1"
  echo "crossover_ghz_first = $&cross1"
  echo "phase_margin_deg_first = $&margin1"
  echo "loop_dc_db_second = $&dcgain2"
  echo "crossover_ghz_second = $&cross2"
  echo "phase_margin_deg_second = $&margin2"
  let worst = margin1
  if margin2 < margin1
    let worst = margin2
  end
  echo "phase_margin_deg = $&worst"
end
.endc
.end

* ----------------------------------------------------------------------------
* det_trip.sp: detector trip on a ramped 2.53 GHz sine
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vsup   VDD    0      {vdd}
Vref   VREFS  0      1.5

* bias block's diode, 10 uA reference
Iref   VREFS  VT     10u
XMVT   VT     VT     0     0    sg13_lv_nmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cwvt   VT     0      5f

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------

* Common mode starts at VDD and falls 0.5 V from 5 ns to 35 ns, as the core's
* does at enable. The source amplitude ramps by 1.0 V differential per 1.1 us,
* and the 1 kohm source resistors take a little of it, so the envelope is
* measured at the pins. The run stops at 0.6 us and 0.55 V, above any trip
* that the threshold rows pass, so a later trip prints no trip_mv.
.param fosc  = 2.53e9
.param aend  = 1.0
.param tramp = 1.1u
Bxp    SXP    0      V = {vdd} - 0.05 - 0.5*min(max((time-5n)/30n, 0), 1) + 0.5*{aend}*min(time/{tramp}, 1)*sin(6.283185307*{fosc}*time)
Bxn    SXN    0      V = {vdd} - 0.05 - 0.5*min(max((time-5n)/30n, 0), 1) - 0.5*{aend}*min(time/{tramp}, 1)*sin(6.283185307*{fosc}*time)
Rsxp   SXP    XP     1k
Rsxn   SXN    XN     1k

* DET_EN rises 125 ns after start
Vden   SDEN   0      pwl(0 0 125n 0 125.1n {vdd})
Rden   SDEN   DET_EN 1k

* ----------------------------------------------------------------------------
* Detector and load
* ----------------------------------------------------------------------------

Xdet   XP XN VT DET_EN DET VDD 0   bawosc_det
* synchroniser flop input and wire, estimate
Cdet   DET    0      5f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xp) v(xn) v(det) v(vdd) i(vsup)
tran 10p 0.6u 0 10p

let vhalf = v(vdd)[0]/2
let vdiff = v(xp) - v(xn)

* DET rising edge and the envelope just before it
* A failed measure keeps its old value, so each starts at -1.
let tdet = -1
let atrip = -1
let t02 = -1
let detearly = -1
let ion = 1
let ioff = 1
meas tran tdet when v(det)=$&vhalf rise=1
if tdet > 0
  let tfrom = tdet - 1.2n
  meas tran atrip max vdiff from=$&tfrom to=$&tdet
  if atrip > 0
    let trip_mv = atrip*1000
    echo "trip_mv = $&trip_mv"
  end
end

* any DET high before the envelope reaches 0.2 V
meas tran t02 when vdiff=0.2 rise=1
if t02 > 0
  meas tran detearly max v(det) from=0 to=$&t02
  if detearly > vhalf
    echo "false_trip = 1"
  end
  if detearly >= 0
    if detearly <= vhalf
      echo "false_trip = 0"
    end
  end
end

* supply current, enabled and disabled
meas tran ion avg i(vsup) from=200n to=300n
meas tran ioff avg i(vsup) from=90n to=120n
if ion < 0
  let current_ua = -ion*1e6
  echo "current_ua = $&current_ua"
end
if ioff < 1
  let disabled_na = -ioff*1e9
  echo "disabled_na = $&disabled_na"
end
.endc

.end

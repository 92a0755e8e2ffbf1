model_det: detector trip on two envelope slopes

* ----------------------------------------------------------------------------
* det_ramp.sp: detector threshold and latency for the model
* ----------------------------------------------------------------------------

* As in the detector trip bench, but the envelope holds at 0.3 V until the
* detector has settled and then ramps at one of two slopes. The trip level
* read on each slope gives the threshold and the latency.

Vsup   VDD    0      {vdd}
Vref   VREFS  0      1.5

* bias block's diode, 10 uA reference
Iref   VREFS  VT     10u
XMVT   VT     VT     0     0    sg13_lv_nmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
Cwvt   VT     0      5f

* drive
* The common mode falls 0.5 V from 5 ns to 35 ns, as the core's does at
* enable. The envelope holds at 0.3 V and ramps from 200 ns.
.param fosc   = 2.53e9
.param slope  = 1e6
.param tstart = 200n
Bxp    SXP    0      V = {vdd} - 0.05 - 0.5*min(max((time-5n)/30n, 0), 1) + 0.5*(0.3 + {slope}*max(time-{tstart}, 0))*sin(6.283185307*{fosc}*time)
Bxn    SXN    0      V = {vdd} - 0.05 - 0.5*min(max((time-5n)/30n, 0), 1) - 0.5*(0.3 + {slope}*max(time-{tstart}, 0))*sin(6.283185307*{fosc}*time)
Rsxp   SXP    XP     1k
Rsxn   SXN    XN     1k

* DET_EN rises 125 ns after start
Vden   SDEN   0      pwl(0 0 125n 0 125.1n {vdd})
Rden   SDEN   DET_EN 1k

* detector and load
Xdet   XP XN VT DET_EN DET VDD 0   bawosc_det
Cdet   DET    0      5f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xp) v(xn) v(det) v(vdd)

* slow slope, 1 mV/ns, to 0.55 V
let trip_slow = -1
tran 10p 450n 0 10p
let vhalf = v(vdd)[0]/2
let vdiff = v(xp) - v(xn)
let tdet = -1
meas tran tdet when v(det)=$&vhalf rise=1
if tdet > 200n
  let tfrom = tdet - 1.2n
  meas tran trip_slow max vdiff from=$&tfrom to=$&tdet
end

* fast slope, 10 mV/ns, to 0.7 V
alterparam slope = 1e7
reset
let trip_fast = -1
tran 10p 240n 0 10p
let vhalf = v(vdd)[0]/2
let vdiff = v(xp) - v(xn)
let tdet = -1
meas tran tdet when v(det)=$&vhalf rise=1
if tdet > 200n
  let tfrom = tdet - 1.2n
  meas tran trip_fast max vdiff from=$&tfrom to=$&tdet
end

* A trip before the ramp, or none, prints nothing.
if (trip_slow > 0) and (trip_fast > 0)
  let slow_mv = 1000*trip_slow
  let fast_mv = 1000*trip_fast
  echo "trip_slow_mv = $&slow_mv"
  echo "trip_fast_mv = $&fast_mv"
end
.endc

.end

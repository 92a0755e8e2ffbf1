* ----------------------------------------------------------------------------
* det_sinks.sp: detector sink headroom, idle and at 0.8 V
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

* No amplitude up to 300 ns, then 0.8 V peak differential at the pins within
* 20 ns, at the core's common mode.
.param fosc  = 2.53e9
.param aend  = 0.81
Bxp    SXP    0      V = {vdd} - 0.55 + 0.5*{aend}*min(max((time-300n)/20n, 0), 1)*sin(6.283185307*{fosc}*time)
Bxn    SXN    0      V = {vdd} - 0.55 - 0.5*{aend}*min(max((time-300n)/20n, 0), 1)*sin(6.283185307*{fosc}*time)
Rsxp   SXP    XP     1k
Rsxn   SXN    XN     1k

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
save v(xp) v(xn) v(xdet.nh1) v(xdet.nr1) v(xdet.nref1)
tran 10p 500n 0 10p

let vdiff = v(xp) - v(xn)

* A failed measure keeps its old value, so each starts at -1.
let drive = -1
let idle_main = -1
let idle_replica = -1
let idle_reference = -1
let main = -1
let replica = -1
let reference = -1
let start_main = -1
let start_replica = -1
let start_reference = -1
meas tran drive max vdiff from=450n to=500n
meas tran idle_main avg v(xdet.nh1) from=250n to=295n
meas tran idle_replica avg v(xdet.nr1) from=250n to=295n
meas tran idle_reference avg v(xdet.nref1) from=250n to=295n
meas tran main avg v(xdet.nh1) from=450n to=500n
meas tran replica avg v(xdet.nr1) from=450n to=500n
meas tran reference avg v(xdet.nref1) from=450n to=500n

* lowest sink drain from 2 ns after DET_EN rises, before any drive
meas tran start_main min v(xdet.nh1) from=127n to=295n
meas tran start_replica min v(xdet.nr1) from=127n to=295n
meas tran start_reference min v(xdet.nref1) from=127n to=295n

if drive > 0
  let drive_mv = drive*1000
  echo "drive_mv = $&drive_mv"
end
if idle_main > 0
  let lowest_idle = idle_main
  if idle_replica < lowest_idle
    let lowest_idle = idle_replica
  end
  if idle_reference < lowest_idle
    let lowest_idle = idle_reference
  end
  if idle_replica > 0
    if idle_reference > 0
      let idle_vds_mv = lowest_idle*1000
      echo "idle_vds_mv = $&idle_vds_mv"
    end
  end
end
if main > 0
  let lowest = main
  if replica < lowest
    let lowest = replica
  end
  if reference < lowest
    let lowest = reference
  end
  if replica > 0
    if reference > 0
      let vds_mv = lowest*1000
      echo "vds_mv = $&vds_mv"
    end
  end
end
if start_main > 0
  let lowest_start = start_main
  if start_replica < lowest_start
    let lowest_start = start_replica
  end
  if start_reference < lowest_start
    let lowest_start = start_reference
  end
  if start_replica > 0
    if start_reference > 0
      let enable_vds_mv = lowest_start*1000
      echo "enable_vds_mv = $&enable_vds_mv"
    end
  end
end
.endc

.end

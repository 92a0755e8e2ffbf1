core_stability: boosted core with C0 only, differential kick

* ----------------------------------------------------------------------------
* core_stability.sp: low-frequency mode of the boosted core
* ----------------------------------------------------------------------------

.include $ROOT/benches/iref.spice

.option method=trap

* supplies and controls
Vdd    VDD    0      {vdd}
Ven    ENS    0      pulse(0 {vdd} 0 100p 100p 1 2)
Ren    ENS    EN     1k
Vboost BOOSTS 0      pulse(0 {vdd} 0 100p 100p 1 2)
Rboost BOOSTS BOOST  1k

* bias and core
Xiref  IREF   VDD    bench_iref
Xbias  IREF   EN     BOOST  VT  VTB  VBN  VDD  0  bawosc_bias
Xcore  XP     XN     VT     VTB VBN  VDD  0      bawosc_core

* resonator without its motional arm
C0     XP     XN     1p

* node loads
* Wire estimate as on the top level, plus 15 fF each standing in for the
* detector and buffer inputs until those cells join this bench.
Cwxp   XP     0      20f
Cwxn   XN     0      20f
Cinp   XP     0      15f
Cinn   XN     0      15f

* kick
* Opposite supply steps through 1 kohm and 32 fF give about 50 mV
* differential at 250 ns, once the boosted bias has settled (about 200 ns
* at the slow corner).
Vkp    KPS    0      pulse(0 {vdd} 250n 100p 100p 1 2)
Rkp    KPS    KP     1k
Ckp    KP     XP     32f
Vkn    KNS    0      pulse({vdd} 0 250n 100p 100p 1 2)
Rkn    KNS    KN     1k
Ckn    KN     XN     32f

.control
set num_threads=1
save v(xp) v(xn)
tran 10p 550n 0 10p
* Deviations are taken from the settled state before the kick, so a static
* offset from mismatch is not read as a residual, while a latch still is.
let vd = v(xp)-v(xn)
meas tran offset avg vd from=240n to=250n
let dev = abs(vd - offset)
meas tran before max dev from=240n to=250n
meas tran kick   max dev from=250n to=253n
meas tran late   max dev from=540n to=550n
if ( kick > 0 )
  let offset_mv   = offset*1000
  let kick_mv     = kick*1000
  let before_mv   = before*1000
  let residual_mv = late*1000
  echo "offset_mv = $&offset_mv"
  echo "kick_mv = $&kick_mv"
  echo "before_kick_mv = $&before_mv"
  echo "residual_mv = $&residual_mv"
end
.endc
.end

bias_tail: tail current set by the drawn bias, nominal and boosted

* ----------------------------------------------------------------------------
* bias_tail.sp: bias into the core's tail fingers
* ----------------------------------------------------------------------------

.include $ROOT/benches/iref.spice

.option method=trap

* supplies and controls
Vdd    VDD    0      {vdd}
Ven    ENS    0      pulse(0 {vdd} 10n 100p 100p 1 2)
Ren    ENS    EN     1k
Vboost BOOSTS 0      pulse(0 {vdd} 400n 100p 100p 1 2)
Rboost BOOSTS BOOST  1k

Xiref  IREF   VDD    bench_iref
Xbias  IREF   EN     BOOST  VT  VTB  VBN  VDD  0  bawosc_bias

* load
* The core's tail fingers, with their drain held at the core's TAIL level
* through 100 ohm. The VBN pin sees only the gate resistors' open end.
XTN    TAIL   VT     0      0    sg13_lv_nmos w=50u l=1u ng=25
+      ad=9.8p as=9.8p pd=61.8u ps=61.8u
XTB    TAIL   VTB    0      0    sg13_lv_nmos w=100u l=1u ng=50
+      ad=19p as=19.6p pd=119u ps=123.6u
Vtail  TAILS  0      0.25
Rtail  TAILS  TAIL   100

.control
set num_threads=1
* The source sinks the tail current, so i(vtail) is negative.
save i(vtail)
tran 100p 700n
meas tran inom avg i(vtail) from=340n to=390n
meas tran iboost avg i(vtail) from=640n to=690n
if ( inom < 0 )
  let nominal = -inom*1e6
  echo "nominal_ua = $&nominal"
end
if ( iboost < 0 )
  let boosted = -iboost*1e6
  echo "boost_ua = $&boosted"
end
.endc
.end

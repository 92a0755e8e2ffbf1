* wake: enable to full amplitude, whole circuit with the sequencer

.include $ROOT/cells/bawosc_top.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice
.include $ROOT/benches/seq.spice
.include $ROOT/benches/harness.spice

.param ten=20n

* supply and stimuli
Vsup    vsup  0     {vdd}
Rsup    vsup  vdd   0.5
Venable en0   0     pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren     en0   en    1k
Vclock  clk0  0     pulse(0 {vdd} 7n 100p 100p 15.525n 31.25n)
Rclock  clk0  clk   100
Vhalf   half  0     {vdd/2}

* circuit
Xosc    vdd en boost det_en det xp xn clkp clkn bench_oscillator vseed=0.3m tseed={ten}
Xseq    clk en det boost det_en ready timeout vdd bench_seq

* The run ends 1.3 us after the latest release of the corners (0.89 us at
* slow). The envelope has then settled to about 0.1 % of its level 200 ns
* earlier, which wake_post prints as amplitude_change_pct.
.option method=trap
.tran 1p 2.2u 0 4p

* Detector sinks are read while DET_EN is high with the core boosted. The
* window opens 100 ns after DET_EN rises, because the sinks start before the
* follower gates and pull HOLD and the replica to about 20 mV for some 90 ns.
* HOLD stays below the replica through that dip, so DET stays low. The
* window closes 2 ns before DET_EN falls, because the enable switches then
* cut the sinks off and their drains fall to VSS.
.control
set num_threads=1
save v(xp) v(xn) v(clkp) v(boost) v(timeout) v(en) v(det_en) v(half)
save v(xosc.xdut.xdet.nh1) v(xosc.xdut.xdet.nr1) v(xosc.xdut.xdet.nref1)
save v(vdd) i(vsup)
run

* Supply power into VDD goes last, so readers of the first five columns and
* the records that write only those stay as they are. Current into Vsup's
* positive node is negative while it delivers power, hence the sign.
let psup = -1*v(vdd)*i(vsup)
wrdata wake.txt v(xp)-v(xn) v(clkp) v(boost) v(timeout) v(en) psup

meas tran armed    when v(det_en)=v(half) rise=1
meas tran disarmed when v(det_en)=v(half) fall=1
if length(armed) + length(disarmed) = 2
  let from  = armed + 100n
  let until = disarmed - 2n
  if until > from
    meas tran main      min v(xosc.xdut.xdet.nh1)   from=$&from to=$&until
    meas tran replica   min v(xosc.xdut.xdet.nr1)   from=$&from to=$&until
    meas tran reference min v(xosc.xdut.xdet.nref1) from=$&from to=$&until
    let lowest = main
    if replica < lowest
      let lowest = replica
    end
    if reference < lowest
      let lowest = reference
    end
    let det_vds_mv = 1000*lowest
    echo "det_vds_mv = $&det_vds_mv"
  end
end
.endc
.end

* supply_split: each block's and each buffer stage's current, settled

* ----------------------------------------------------------------------------
* supply_split.sp: current split of the settled oscillator
* ----------------------------------------------------------------------------

.include $ROOT/cells/bawosc_bias.spice
.include $ROOT/cells/bawosc_core.spice
.include $ROOT/cells/bawosc_det.spice
.include $ROOT/cells/bawosc_buf.spice
.include $ROOT/benches/bvd.spice
.include $ROOT/benches/iref.spice
.include $ROOT/benches/seeds.spice

* ----------------------------------------------------------------------------
* Top level with one zero-volt source a block
* ----------------------------------------------------------------------------

* The blocks and wire estimates are those of bawosc_top, and the buffer's
* sides are those of bawosc_buf, with each stage on its own source. The run
* is the supply bench's: enabled from the start, nominal bias, detector off,
* resonator seeded 1 ns in from seeds.spice.
Vsup    vsup    0       {vdd}
Rsup    vsup    vdd     0.5
Vref    vdd     v_ref   0
Vbias   vdd     v_bias  0
Vcore   vdd     v_core  0
Vdet    vdd     v_det   0
Vbufb   vdd     v_bufb  0
Vstage1 vdd     v_st1   0
Vstage2 vdd     v_st2   0
Vout    vdd     v_out   0
Venable en0     0       {vdd}
Ren     en0     en      1k
Vboost  boost0  0       0
Rboost  boost0  boost   1k
Vdeten  deten0  0       0
Rdeten  deten0  det_en  1k
Cdet    det     0       2f

Xref    iref    v_ref   bench_iref
Xbias   iref en boost vt vtb vbn v_bias 0    bawosc_bias
Xcore   xp xn vt vtb vbn v_core 0            bawosc_core
Xdet    xp xn vt det_en det v_det 0          bawosc_det
Xbufb   vt en vbp enb v_bufb 0               bawosc_buf_bias
Xsidep  xp midp midn vbp ap1 ap1 ap2 ap2 ap3 ap3 en enb clk  v_st1 v_st2 v_out 0  bawosc_buf_side
Xsiden  xn midn midp vbp an1 an1 an2 an2 an3 an3 en enb clkb v_st1 v_st2 v_out 0  bawosc_buf_side
Cwxp    xp      0       20f
Cwxn    xn      0       20f
Cwvt    vt      0       5f
Cwvtb   vtb     0       5f
Cwvbn   vbn     0       5f

Xres    xp xn   bawosc_bvd vseed={settled_seed} tseed=1n
Cclk    clk     0       20f
Cclkb   clkb    0       20f

.option method=trap
.tran 1p 81n 0 4p

* ----------------------------------------------------------------------------
* Averages over the duty bench's read window
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(xp) v(xn) i(vsup) i(vref) i(vbias) i(vcore) i(vdet) i(vbufb) i(vstage1) i(vstage2) i(vout)
run
let diff = v(xp) - v(xn)
meas tran early pp diff from=61n to=66n
meas tran late pp diff from=76n to=81n
meas tran total avg i(vsup) from=61n to=81n
meas tran iref avg i(vref) from=61n to=81n
meas tran ibias avg i(vbias) from=61n to=81n
meas tran icore avg i(vcore) from=61n to=81n
meas tran idet avg i(vdet) from=61n to=81n
meas tran ibufb avg i(vbufb) from=61n to=81n
meas tran istage1 avg i(vstage1) from=61n to=81n
meas tran istage2 avg i(vstage2) from=61n to=81n
meas tran iout avg i(vout) from=61n to=81n
* A let whose right side names a missing vector keeps the old value, so
* the count starts from zero and nothing is printed unless every average
* was read.
let found = 0
let found = length(early) + length(late) + length(total) + length(iref) + length(ibias)
let found = found + length(icore) + length(idet) + length(ibufb) + length(istage1)
let found = found + length(istage2) + length(iout)
if found = 11
  let amplitude = 500*late
  let change = 100*abs(late - early)/early
  let total_ma = -1e3*total
  let reference_ua = 1e6*iref
  let bias_ua = 1e6*ibias
  let core_ua = 1e6*icore
  let detector_ua = 1e6*idet
  let buffer_bias_ua = 1e6*ibufb
  let stage1_ua = 1e6*istage1
  let stage2_ua = 1e6*istage2
  let output_ua = 1e6*iout
  let buffer_ua = buffer_bias_ua + stage1_ua + stage2_ua + output_ua
  echo "amplitude_mv = $&amplitude"
  echo "amplitude_change_pct = $&change"
  echo "current_ma = $&total_ma"
  echo "reference_ua = $&reference_ua"
  echo "bias_ua = $&bias_ua"
  echo "core_ua = $&core_ua"
  echo "detector_ua = $&detector_ua"
  echo "buffer_bias_ua = $&buffer_bias_ua"
  echo "stage1_ua = $&stage1_ua"
  echo "stage2_ua = $&stage2_ua"
  echo "output_ua = $&output_ua"
  echo "buffer_ua = $&buffer_ua"
end
.endc
.end

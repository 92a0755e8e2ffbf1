* buffer_start: enable edge to every buffer stage's own bias

.include $ROOT/cells/bawosc_bias.spice
.include $ROOT/cells/bawosc_core.spice
.include $ROOT/cells/bawosc_buf.spice
.include $ROOT/benches/iref.spice

* ---------------------------------------------------------------------------
* Bias, core and buffer from the enable edge
* ---------------------------------------------------------------------------

* The core's pads start at VDD, where the disabled core leaves them, and
* fall to its operating level as VT comes up. C0 stands for the resonator
* without its motional arm, so the core settles instead of oscillating.
Vsup    vdd    0      {vdd}
Venable en0    0      pwl(0 0 2n 0 2.1n {vdd})
Ren     en0    en     1k
Vboost  boost  0      0
Xref    iref   vdd    bench_iref
Xbias   iref en boost vt vtb vbn vdd 0   bawosc_bias
Xcore   xp xn vt vtb vbn vdd 0           bawosc_core
C0      xp     xn     1p
Cwxp    xp     0      20f
Cwxn    xn     0      20f
Xbuf    xp xn vt en clk clkb vdd 0       bawosc_buf
Cclk    clk    0      20f
Cclkb   clkb   0      20f

.tran 10p 200n 0 100p

* ---------------------------------------------------------------------------
* Last excursion beyond 10 mV of the final level
* ---------------------------------------------------------------------------

.control
set num_threads=1
save v(xbuf.ap1) v(xbuf.an1) v(xbuf.ap2) v(xbuf.an2) v(xbuf.ap3) v(xbuf.an3)
run

* every self-biased stage input on both sides, worst of the six
let settle = -1
let found = 0
foreach node ap1 an1 ap2 an2 ap3 an3
  meas tran final avg v(xbuf.$node) from=190n to=200n
  if length(final) > 0
    let dev = abs(v(xbuf.$node) - final)
    meas tran last when dev=0.01 cross=last
    if length(last) > 0
      let found = found + 1
      let delay = 1e9*(last - 2.05n)
      echo "settle_ns_$node = $&delay"
      if delay > settle
        let settle = delay
      end
    end
    unlet last
  end
  unlet final
end
if found = 6
  echo "settle_ns = $&settle"
end
.endc
.end

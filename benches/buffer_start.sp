* buffer_start: enable edge to the buffer's own bias

.include $ROOT/cells/bawosc_buf.spice

* ---------------------------------------------------------------------------
* Buffer with pads moving from the disabled level to the operating level
* ---------------------------------------------------------------------------

* The pads start at VDD, where the disabled core leaves them, and fall to
* the operating common mode over 20 ns after the enable edge, as the core's
* own common mode does.
Vsup    vdd    0      {vdd}
Venable en0    0      pwl(0 0 2n 0 2.1n {vdd})
Ren     en0    en     1k
Vpad    pad0   0      pwl(0 {vdd} 2n {vdd} 22n {vdd-0.55})
Rpadp   pad0   xp     1k
Rpadn   pad0   xn     1k
Xbuf    xp xn en clk clkb vdd 0 bawosc_buf
Cclk    clk    0      20f
Cclkb   clkb   0      20f

.tran 10p 200n 0 100p

* ---------------------------------------------------------------------------
* Last excursion beyond 10 mV of the final level
* ---------------------------------------------------------------------------

.control
set num_threads=1
save v(xbuf.ap1) v(xbuf.an1) v(xbuf.ap2) v(xbuf.an2)
run

* every stage input on both sides, worst of the four
let settle = -1
let found = 0
foreach node xbuf.ap1 xbuf.an1 xbuf.ap2 xbuf.an2
  meas tran final avg v($node) from=190n to=200n
  if length(final) > 0
    let dev = abs(v($node) - final)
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
if found = 4
  echo "settle_ns = $&settle"
end
.endc
.end

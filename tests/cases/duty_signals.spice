* duty_signals.spice: known duty cycles, levels and envelope for duty.sp
* CLK swings 0 to 1.2 V and CLKB 0.1 to 1.1 V, each with 20 ps edges, so
* the high time at the 0.6 V reference is the pulse width plus one edge.
.param period=395.257p duty_clk=0.45 duty_clkb=0.53 early=0.4 late=0.44 freq=2.53g

Vclk   clk  0  pulse(0 1.2 0 20p 20p {duty_clk*period - 20p} {period})
Vclkb  clkb 0  pulse(0.1 1.1 100p 20p 20p {duty_clkb*period - 20p} {period})
Vhalf  half 0  0.6

* envelope steps from early to late at 71 ns, between the two read windows
Benv   env  0  v = time < 71n ? {early} : {late}
Bxp    xp   0  v = 0.6 + v(env)*sin(6.283185307*{freq}*time)/2
Bxn    xn   0  v = 0.6 - v(env)*sin(6.283185307*{freq}*time)/2

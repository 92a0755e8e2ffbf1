* supply_signals.spice: known supply current and envelope for supply.sp
* The supply carries 1 mA until 60 ns and then load, and the differential
* envelope steps from early to late at 71 ns, between the two read windows.
.param load=0.6m early=0.4 late=0.44 freq=2.53g

Vsup   vsup 0  1.2
Iload  vsup 0  pwl(0 1m 60n 1m 60.1n {load} 81n {load})

Benv   env  0  v = time < 71n ? {early} : {late}
Bxp    xp   0  v = 0.6 + v(env)*sin(6.283185307*{freq}*time)/2
Bxn    xn   0  v = 0.6 - v(env)*sin(6.283185307*{freq}*time)/2

* settled_signals.spice: known envelope for settled.sp
* The differential envelope is level + rate*time in volts peak, so its peak
* over the 76 to 81 ns window and its drift from the 61 to 66 ns window are
* known.
.param level=0.4 rate=2e6 freq=2.53g

Bdiff  diff 0  v = ({level} + {rate}*time)*sin(6.283185307*{freq}*time)
Bxp    xp   0  v = 0.6 + v(diff)/2
Bxn    xn   0  v = 0.6 - v(diff)/2

* settled_signals.spice: known envelope and motional swing for settled.sp
* The differential envelope is settled - step*exp(-t/tau) in volts peak, and
* the motional swing is twenty times the envelope. Lm and Rm give
* tau = 2 Lm/Rm = 128.77 ns.
.param settled=0.235 step=0.1 tau=128.77n freq=2.53g

.subckt fake_bvd XP XN
Lm     XP  nl  82.91n
Rl     nl  0   1meg
Rm     XN  0   1.28773
Bm2    nm2 0   v = 10*({settled} - {step}*exp(-time/{tau}))*cos(6.283185307*{freq}*time)
Bm3    nm3 0   v = -v(nm2)
.ends fake_bvd

.subckt fake_oscillator XP XN
Xres   XP XN fake_bvd
.ends fake_oscillator

Bdiff  diff 0  v = ({settled} - {step}*exp(-time/{tau}))*sin(6.283185307*{freq}*time)
Bxp    xp   0  v = 0.6 + v(diff)/2
Bxn    xn   0  v = 0.6 - v(diff)/2
Xosc   xp xn fake_oscillator

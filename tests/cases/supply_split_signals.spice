* supply_split_signals.spice: known block currents and envelope for supply_split.sp
* Each block draws its own current through its zero-volt source from the
* supply, all different, and the differential envelope steps from early to
* late at 71 ns, between the two read windows.
.param early=0.4 late=0.44 freq=2.53g

Vsup    vdd     0       1.2
Vref    vdd     n_ref   0
Iref    n_ref   0       10u
Vbias   vdd     n_bias  0
Ibias   n_bias  0       9u
Vcore   vdd     n_core  0
Icore   n_core  0       240u
Vdet    vdd     n_det   0
Idet    n_det   0       1u
Vbufb   vdd     n_bufb  0
Ibufb   n_bufb  0       11u
Vstage1 vdd     n_st1   0
Istage1 n_st1   0       117u
Vstage2 vdd     n_st2   0
Istage2 n_st2   0       156u
Vout    vdd     n_out   0
Iout    n_out   0       189u

Benv    env     0       v = time < 71n ? {early} : {late}
Bxp     xp      0       v = 0.6 + v(env)*sin(6.283185307*{freq}*time)/2
Bxn     xn      0       v = 0.6 - v(env)*sin(6.283185307*{freq}*time)/2

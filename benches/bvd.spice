* ----------------------------------------------------------------------------
* bvd.spice: off-chip BAW resonator, Butterworth-Van Dyke
* ----------------------------------------------------------------------------

* Lm is set for 2.53 GHz at the typical corner on the signed-off netlist,
* from one run at a 2 ps step (make record-lm).
* Rm follows from Q at series resonance, Rm = sqrt(Lm/Cm)/Q.
* The kT/C start is a step of vseed in series with Cm at tseed, which is the
* same as that voltage on Cm with no motional current. A 20 ps triangle on
* the step, of area lm*iseed, starts a current iseed in Lm as well, flowing
* from XN through the motional arm to XP, because almost all of it falls
* across Lm.
.subckt bawosc_bvd XP XN lm=82.91n cm=50f c0=1p q=1000 vseed=0.3m tseed=0 iseed=0
C0     XP   XN    {c0}
Lm     XP   nm1   {lm}
Rm     nm1  nm2   {sqrt(lm/cm)/q}
Cm     nm2  nm3   {cm}
Vseed  nm3  XN    pwl(0 0 {tseed} 0 {tseed+10p} {vseed+lm*iseed/10p} {tseed+20p} {vseed})
.ends bawosc_bvd

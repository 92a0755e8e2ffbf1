* pad_load_signals.spice: known pad loads for pad_load.sp
* A fixed negative conductance with 100 kohm from each pad to ground stands
* in for the core, beside the 20 fF wire loads. Each pad takes r_pad in
* parallel with c_pad through its link, so the differential load is half of
* one pad's admittance.
.param link_loads=1m r_pad=10k c_pad=40f

Gcore  xp   xn   xp  xn  -0.5m
Rcorep xp   0    100k
Rcoren xn   0    100k
Cwxp   xp   0    20f
Cwxn   xn   0    20f

Rloadp xp   lp   {link_loads}
Rloadn xn   ln   {link_loads}
Rpadp  lp   0    {r_pad}
Cpadp  lp   0    {c_pad}
Rpadn  ln   0    {r_pad}
Cpadn  ln   0    {c_pad}

Iprobe xn   xp   dc 0 ac 1

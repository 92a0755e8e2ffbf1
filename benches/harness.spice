* ----------------------------------------------------------------------------
* harness.spice: oscillator on its resonator, reference and loads
* ----------------------------------------------------------------------------

* Every top-level bench uses this, so the resonator, the reference source
* and the clock loads are the same in all of them.
.subckt bench_oscillator VDD EN BOOST DET_EN DET XP XN CLK CLKB vseed=0.3m tseed=0
Xref    IREF  VDD   bench_iref
Xdut    VDD 0 IREF EN BOOST DET_EN DET XP XN CLK CLKB bawosc_top
Xres    XP XN bawosc_bvd vseed={vseed} tseed={tseed}
Cclk    CLK   0     20f
Cclkb   CLKB  0     20f
.ends bench_oscillator

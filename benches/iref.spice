* ----------------------------------------------------------------------------
* iref.spice: 10 uA bench reference, PMOS source on VDD
* ----------------------------------------------------------------------------

* The ideal source feeds a diode on its own supply, equal to vdd, and only
* the mirror device sits on the measured VDD. Opening the IP's IREF switch
* starves the mirror, so a disabled bench reads the leakage left on VDD.
.subckt bench_iref OUT VDD
Vref   VREF  0     {vdd}
Iref   PG    0     10u
Xdiode PG    PG    VREF  VREF  sg13_lv_pmos w=4u l=2u ng=1
+      ad=0.96p as=0.96p pd=8.96u ps=8.96u
Xout   OUT   PG    VDD   VDD   sg13_lv_pmos w=4u l=2u ng=1
+      ad=0.96p as=0.96p pd=8.96u ps=8.96u
.ends bench_iref

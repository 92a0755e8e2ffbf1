* pair_no_pads.spice: capacitors, none on XP or XN
.subckt core XP XN VSS
C1 VDD VSS 2f
C2 tail VSS 1f
.ends core

* pair_worst_first.spice: worst pair first, each pair written a b
.subckt core XP XN VSS
C1 XP gn2 2.0f
C2 XN gn1 1.7f
C3 XP VSS 5.0f
C4 XN VSS 5.1f
C5 gp1 XN 0.3f
C6 gp2 XP 0.3f
.ends core

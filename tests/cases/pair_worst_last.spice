* pair_worst_last.spice: the same capacitors, worst pair last, written b a
.subckt core XP XN VSS
C6 XP gp2 0.3f
C5 XN gp1 0.3f
C4 VSS XN 5.1f
C3 VSS XP 5.0f
C2 gn1 XN 1.7f
C1 gn2 XP 2.0f
.ends core

* pair_symmetric.spice: every pair equal to its image
.subckt core XP XN VSS
C1 XP tail 1.0f
C2 tail XN 1.0f
C3 XP gn2 0.76f
C4 gn1 XN 7.6e-16
C5 XP XN 0.5f
C6 VDD VSS 2f
.ends core

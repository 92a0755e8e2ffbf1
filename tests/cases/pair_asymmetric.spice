* pair_asymmetric.spice: XP-tail 0.4 fF above its image
.subckt core XP XN VSS
C1 XP tail 1.5f
C2 XN tail 1.2e-15
C3 tail XP 100a
C4 XP VSS 7.0f
C5 XN VSS 7.05f
C6 gn1 XN 0.8f
C7 gn2 XP 0.75f
C8 XP XN 0.4f
.ends core

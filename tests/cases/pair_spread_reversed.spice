* pair_spread_reversed.spice: the lines of pair_spread in reverse order
.subckt core XP XN VSS
C10 gn2 XP 0.7f
C9 gn1 XN 0.7f
C8 gn2 VSS 0.8f
C7 gn1 VSS 0.9f
C6 XN VT 0.3f
C5 XP VT 0.345f
C4 XN VBN 0.5f
C3 XP VBN 0.545f
C2 XN tail 1.0f
C1 XP tail 1.045f
.ends core

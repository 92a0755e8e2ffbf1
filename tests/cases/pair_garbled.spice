* pair_garbled.spice: one capacitor value that is not a number
.subckt core XP XN VSS
C1 XP VSS 1.0f
C2 XN VSS about1f
.ends core

* units
.subckt units VSS A B C D
C0 A VSS 1.2f
C1 B VSS 1.2e-15
C2 C VSS 1.2fF
C3 D VSS 0.0012p
.ends units

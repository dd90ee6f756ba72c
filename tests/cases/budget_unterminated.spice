* unterminated
.subckt open VSS N1
Cw0 N1 VSS 1e-15

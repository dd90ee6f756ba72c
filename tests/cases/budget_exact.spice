* exact, extracted by Magic
.subckt exact VDD VSS N1
Cw0 N1 VSS 1e-16
Cw1 N1 VDD 5e-16
.ends exact

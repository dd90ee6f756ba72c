* pieces, extracted by Magic
.subckt pieces VDD VSS N1
Rw0 N1 N1__1 20.5
Rw1 N1__1 N1__2 31.25
Rw2 N10 N10__1 12.5
Cw0 N1 VSS 1e-16
Cw1 N1__1 VSS 2e-16
Cw2 N1__2 VDD 4e-16
Cw3 N10__1 VSS 8e-16
.ends pieces

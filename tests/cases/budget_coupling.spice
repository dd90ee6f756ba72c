* coupling, extracted by Magic
.subckt coupling VDD VSS N1 N2
Cw0 N1 N2 1.5e-16
Cw1 N1 VSS 1e-16
Cw2 N2 VDD 2e-16
.ends coupling

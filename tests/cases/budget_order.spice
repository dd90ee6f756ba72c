* order, extracted by Magic
.subckt order VDD VSS N1 N2 N3
Cw0 N1 VSS 3e-15
Cw1 N2 VSS 1e-15
Cw2 N3 VSS 2e-15
.ends order

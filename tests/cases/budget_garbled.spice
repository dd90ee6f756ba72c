* garbled, extracted by Magic
.subckt garbled VDD VSS N1 N2
Cw0 N1 VSS 1e-16
Cw1 N2 VSS 1.2.3f
.ends garbled

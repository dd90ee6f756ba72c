* scaled exponent
.subckt scaled VSS N1
Cw0 N1 VSS 1.2e-15F
.ends scaled

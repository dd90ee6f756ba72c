* extra field
.subckt extra VSS N1
Cw0 N1 VSS cpoly 1.2e-15
.ends extra

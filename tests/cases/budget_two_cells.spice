* two cells
.subckt first VSS N1
Cw0 N1 VSS 1e-15
.ends first
.subckt second VSS N1
Cw0 N1 VSS 3e-15
.ends second

* a device line in a form that the placement netlister never writes
.subckt ring_tdc VDD VSS START LAP
M1 N1 N9 VSS VSS nmos w=1u l=0.13u
.ends ring_tdc

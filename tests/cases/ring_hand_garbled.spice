* a device line in a form that the placement netlister never writes
.subckt ring_tdc VDD VSS START STOP LAP Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
M1 N1 N9 VSS VSS nmos w=1u l=0.13u
.ends ring_tdc

* an instance of a subcircuit that the file does not hold
.subckt ring_tdc VDD VSS START LAP
Xs1 VDD VSS START N9 N1 T1 s1_LB s1_LO ring_start
.ends ring_tdc

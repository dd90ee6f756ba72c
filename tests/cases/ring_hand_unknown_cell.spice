* an instance of a subcircuit that the file does not hold
.subckt ring_tdc VDD VSS START STOP LAP Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
Xs1 VDD VSS START N9 N1 T1 CK CKB ring_start
.ends ring_tdc

* one subcircuit written twice
.subckt ring_tdc VDD VSS START STOP LAP Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
XN1 N1 N9 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends ring_tdc
.subckt ring_tdc VDD VSS START STOP LAP Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
XN1 N1 N9 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends ring_tdc

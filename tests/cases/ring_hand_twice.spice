* one subcircuit written twice
.subckt ring_tdc VDD VSS START LAP
XN1 N1 N9 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends ring_tdc
.subckt ring_tdc VDD VSS START LAP
XN1 N1 N9 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends ring_tdc

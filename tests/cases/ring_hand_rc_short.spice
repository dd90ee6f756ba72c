* a resistor between two ring nodes, which RC extraction never writes
.subckt ring_tdc VDD VSS START LAP
XN1 N1 N9 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Rw0 N1 N2__label2xt0 12.5
.ends ring_tdc

* a device whose width is no number
.subckt ring_tdc VDD VSS START LAP
XN1 N1 N9 VSS VSS sg13_lv_nmos w=wide l=0.13u ng=1
.ends ring_tdc

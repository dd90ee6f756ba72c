* cross_pair stand-in for the extracted netlist: its ports in another order than the cell's, one device
* per finger and made-up wiring capacitance
.subckt cross_pair VSS S DB DA
X0 S DB DA VSS sg13_lv_nmos w=0.5u l=0.13u
X1 DB DA S VSS sg13_lv_nmos w=0.5u l=0.13u
X2 S DA DB VSS sg13_lv_nmos w=0.5u l=0.13u
X3 DA DB S VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 DA DB 0.5f
Cw1 DA VSS 0.5f
Cw2 DB VSS 0.5f
.ends cross_pair

* ring_tdc before layout, in the form of epitile's placement netlist

.subckt ring_stage VDD VSS EN A Y T L
XN1 x1 EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 Y A x1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 Y A x2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 x2 EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN5 T Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XN6 L T VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XP1 Y EN VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=2
XP2 Y A VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=2
XP3 T Y VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2
XP4 L T VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2
.ends ring_stage

.subckt ring_lap VDD VSS A Y
XN1 Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
XP1 Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2
.ends ring_lap

.subckt ring_end VDD VSS
XND1 VSS VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPD1 VDD VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
.ends ring_end

.subckt ring_tdc VDD VSS START LAP
Xwest VDD VSS ring_end
Xlap VDD VSS LAPB LAP ring_lap
Xs9 VDD VSS VDD N8 N9 T9 LAPB ring_stage
Xs8 VDD VSS VDD N7 N8 T8 L8 ring_stage
Xs1 VDD VSS START N9 N1 T1 L1 ring_stage
Xs7 VDD VSS VDD N6 N7 T7 L7 ring_stage
Xs2 VDD VSS VDD N1 N2 T2 L2 ring_stage
Xs6 VDD VSS VDD N5 N6 T6 L6 ring_stage
Xs3 VDD VSS VDD N2 N3 T3 L3 ring_stage
Xs5 VDD VSS VDD N4 N5 T5 L5 ring_stage
Xs4 VDD VSS VDD N3 N4 T4 L4 ring_stage
Xeast VDD VSS ring_end
.ends ring_tdc

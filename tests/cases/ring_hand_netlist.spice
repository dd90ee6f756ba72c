* ring_tdc before layout, in the form of epitile's placement netlist

.subckt ring_stage VDD VSS A Y T LB LO
XN1 x1 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 Y A x1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 Y A x2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 x2 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN5 T Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XN6 LB T VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XN7 LO LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XP1 Y VDD VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=2
XP2 Y A VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=2
XP3 T Y VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2
XP4 LB T VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2
XP5 LO LB VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=2
.ends ring_stage

.subckt ring_start VDD VSS EN A Y T LB LO
XN1 x1 EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 Y A x1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 Y A x2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 x2 EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN5 T Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XN6 LB T VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XN7 LO LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XP1 Y EN VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=2
XP2 Y A VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=2
XP3 T Y VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2
XP4 LB T VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2
XP5 LO LB VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=2
.ends ring_start

.subckt ring_end VDD VSS
XND1 VSS VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPD1 VDD VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
.ends ring_end

.subckt ring_tdc VDD VSS START LAP
Xwest VDD VSS ring_end
Xs9 VDD VSS N8 N9 T9 LAPB LAP ring_stage
Xs8 VDD VSS N7 N8 T8 s8_LB s8_LO ring_stage
Xs1 VDD VSS START N9 N1 T1 s1_LB s1_LO ring_start
Xs7 VDD VSS N6 N7 T7 s7_LB s7_LO ring_stage
Xs2 VDD VSS N1 N2 T2 s2_LB s2_LO ring_stage
Xs6 VDD VSS N5 N6 T6 s6_LB s6_LO ring_stage
Xs3 VDD VSS N2 N3 T3 s3_LB s3_LO ring_stage
Xs5 VDD VSS N4 N5 T5 s5_LB s5_LO ring_stage
Xs4 VDD VSS N3 N4 T4 s4_LB s4_LO ring_stage
Xeast VDD VSS ring_end
.ends ring_tdc

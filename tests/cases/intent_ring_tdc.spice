* ring_tdc intent in the form xschem writes from its schematic

.subckt ring_tdc VDD VSS START LAP
*.PININFO VDD:B VSS:B START:I LAP:O
Xs1 VDD VSS START N9 N1 T1 LB1 LO1 ring_stage
Xs2 VDD VSS VDD N1 N2 T2 LB2 LO2 ring_stage
Xs3 VDD VSS VDD N2 N3 T3 LB3 LO3 ring_stage
Xs4 VDD VSS VDD N3 N4 T4 LB4 LO4 ring_stage
Xs5 VDD VSS VDD N4 N5 T5 LB5 LO5 ring_stage
Xs6 VDD VSS VDD N5 N6 T6 LB6 LO6 ring_stage
Xs7 VDD VSS VDD N6 N7 T7 LB7 LO7 ring_stage
Xs8 VDD VSS VDD N7 N8 T8 LB8 LO8 ring_stage
Xs9 VDD VSS VDD N8 N9 T9 LAPB LAP ring_stage
Xwest VDD VSS ring_end
Xeast VDD VSS ring_end
.ends

.subckt ring_stage VDD VSS EN A Y T LB LO
*.PININFO VDD:B VSS:B EN:I A:I LO:O Y:O T:O LB:O
XMP1 Y EN VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=2 m=1
XMP2 Y A VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=2 m=1
XMN2 Y A net1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN1 net1 EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN3 Y A net2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN4 net2 EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP3 T Y VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2 m=1
XMN5 T Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 m=1
XMP4 LB T VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2 m=1
XMN6 LB T VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 m=1
XMP5 LO LB VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=2 m=1
XMN7 LO LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 m=1
.ends

.subckt ring_end VDD VSS
*.PININFO VDD:B VSS:B
XMP1 VDD VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
XMN1 VSS VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends

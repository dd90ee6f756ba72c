* ring_tdc with the port LAP on the first stage of the LAP buffer in place of its output

.subckt ring_end VDD VSS
XND1 VSS VSS VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XPD1 VDD VDD VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
.ends ring_end

.subckt ring_stage_lap VDD VSS A Y T LB LO CK CKB
XN1 x1 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XN2 x1 A Y VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XN3 x2 A Y VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XN4 x2 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XN5 TN CKB VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XN6 TN Y T VSS sg13_lv_nmos w=0.8u l=0.13u ng=2
XN7 LB T VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XN8 LO LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XP1 Y VDD VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=2
XP2 Y A VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=2
XP3 TP CK VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2
XP4 TP Y T VDD sg13_lv_pmos w=1.48u l=0.13u ng=2
XP5 LB T VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=2
XP6 LO LB VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=2
.ends ring_stage_lap

.subckt ring_stage VDD VSS A Y T CK CKB
XN1 x1 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XN2 x1 A Y VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XN3 x2 A Y VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XN4 x2 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XN5 TN CKB VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XN6 TN Y T VSS sg13_lv_nmos w=0.8u l=0.13u ng=2
XN7 VSS T VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XND8 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XND9 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP1 Y VDD VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=2
XP2 Y A VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=2
XP3 TP CK VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2
XP4 TP Y T VDD sg13_lv_pmos w=1.48u l=0.13u ng=2
XP5 VDD T VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=2
XPD6 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
XPD7 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
.ends ring_stage

.subckt ring_start VDD VSS EN A Y T CK CKB
XN1 x1 EN VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XN2 x1 A Y VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XN3 x2 A Y VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XN4 x2 EN VSS VSS sg13_lv_nmos w=0.66u l=0.13u ng=1
XN5 TN CKB VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2
XN6 TN Y T VSS sg13_lv_nmos w=0.8u l=0.13u ng=2
XN7 VSS T VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XND8 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XND9 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP1 Y EN VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=2
XP2 Y A VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=2
XP3 TP CK VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=2
XP4 TP Y T VDD sg13_lv_pmos w=1.48u l=0.13u ng=2
XP5 VDD T VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=2
XPD6 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
XPD7 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
.ends ring_start

.subckt ring_reference VDD VSS REF
XN1 x1 REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN2 x2 REF x1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN3 x3 REF x2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN4 x3 REF REF VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN5 x4 REF REF VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN6 x5 REF x4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN7 x6 REF x5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN8 x6 REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP1 x7 REF VDD VDD sg13_lv_pmos w=0.28u l=0.13u ng=1
XP2 x8 REF x7 VDD sg13_lv_pmos w=0.28u l=0.13u ng=1
XP3 x9 REF x8 VDD sg13_lv_pmos w=0.28u l=0.13u ng=1
XP4 x9 REF REF VDD sg13_lv_pmos w=0.28u l=0.13u ng=1
XP5 x10 REF REF VDD sg13_lv_pmos w=0.28u l=0.13u ng=1
XP6 x11 REF x10 VDD sg13_lv_pmos w=0.28u l=0.13u ng=1
XP7 x12 REF x11 VDD sg13_lv_pmos w=0.28u l=0.13u ng=1
XP8 x12 REF VDD VDD sg13_lv_pmos w=0.28u l=0.13u ng=1
.ends ring_reference

.subckt arbiter VDD VSS T REF CK CKB Q
XND1 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN2 REFH CKB REF VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XN3 VSS REFH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XN4 FOOT EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XN5 T REFH FOOT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN6 REFH T FOOT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN7 EN CKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN8 ENB EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN9 x1 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN10 x1 T SETB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN11 x2 REFH RSTB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN12 x2 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN13 x3 QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN14 x3 SETB Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN15 x4 RSTB QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN16 x4 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XND17 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPD1 VDD VDD VDD VDD sg13_lv_pmos w=1.45u l=0.13u ng=1
XP2 REFH CK REF VDD sg13_lv_pmos w=2.9u l=0.13u ng=2
XP3 VDD REFH VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=2
XP4 HEAD ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2
XP5 T REFH HEAD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP6 REFH T HEAD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP7 EN CKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XP8 ENB EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XP9 SETB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP10 SETB T VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP11 RSTB REFH VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP12 RSTB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP13 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP14 Q SETB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP15 QB RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP16 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPD17 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends arbiter

.subckt clock_generator VDD VSS STOP CK CKB
XND1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN2 STOPD VDD STOP VSS sg13_lv_nmos w=3u l=0.13u ng=3
XN3 STOPB STOP VSS VSS sg13_lv_nmos w=3.09u l=0.13u ng=3
XN4 CK STOPB VSS VSS sg13_lv_nmos w=6.4u l=0.13u ng=8
XN5 CKB STOPD VSS VSS sg13_lv_nmos w=8.4u l=0.13u ng=6
XND6 VSS VSS VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
XPD1 VDD VDD VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XP2 STOPD VSS STOP VDD sg13_lv_pmos w=4.8u l=0.13u ng=3
XP3 STOPB STOP VDD VDD sg13_lv_pmos w=3u l=0.13u ng=3
XP4 CK STOPB VDD VDD sg13_lv_pmos w=12.8u l=0.13u ng=8
XP5 CKB STOPD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=6
XPD6 VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends clock_generator

.subckt ring_tdc VDD VSS START STOP LAP Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
Xwest VDD VSS ring_end
Xs9 VDD VSS N8 N9 T9 LAP s9_LO CK CKB ring_stage_lap
Xs8 VDD VSS N7 N8 T8 CK CKB ring_stage
Xs1 VDD VSS START N9 N1 T1 CK CKB ring_start
Xs7 VDD VSS N6 N7 T7 CK CKB ring_stage
Xs2 VDD VSS N1 N2 T2 CK CKB ring_stage
Xs6 VDD VSS N5 N6 T6 CK CKB ring_stage
Xs3 VDD VSS N2 N3 T3 CK CKB ring_stage
Xs5 VDD VSS N4 N5 T5 CK CKB ring_stage
Xs4 VDD VSS N3 N4 T4 CK CKB ring_stage
Xreference VDD VSS REF ring_reference
Xeast VDD VSS ring_end
Xa9 VDD VSS T9 REF CK CKB Q9 arbiter
Xa8 VDD VSS T8 REF CK CKB Q8 arbiter
Xa1 VDD VSS T1 REF CK CKB Q1 arbiter
Xa7 VDD VSS T7 REF CK CKB Q7 arbiter
Xa2 VDD VSS T2 REF CK CKB Q2 arbiter
Xa6 VDD VSS T6 REF CK CKB Q6 arbiter
Xa3 VDD VSS T3 REF CK CKB Q3 arbiter
Xa5 VDD VSS T5 REF CK CKB Q5 arbiter
Xa4 VDD VSS T4 REF CK CKB Q4 arbiter
Xclock VDD VSS STOP CK CKB clock_generator
.ends ring_tdc

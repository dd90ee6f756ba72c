* ring_tdc stand-in for the extracted netlist: the ring flattened from the placement netlist with one
* device per finger, nets named as Magic writes them (ring nodes in lower case and in two RC pieces, taps
* and clocks labelled), the arbiters, the clock generator and the reference as subcircuits, and made-up
* wiring capacitance
.subckt ring_reference VDD VSS REF
X0 x1 REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X1 x2 REF x1 VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X2 x3 REF x2 VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X3 x3 REF REF VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X4 x4 REF REF VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X5 x5 REF x4 VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X6 x6 REF x5 VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X7 x6 REF VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X8 x7 REF VDD VDD sg13_lv_pmos w=0.28u l=0.13u pre_layout=0
X9 x8 REF x7 VDD sg13_lv_pmos w=0.28u l=0.13u pre_layout=0
X10 x9 REF x8 VDD sg13_lv_pmos w=0.28u l=0.13u pre_layout=0
X11 x9 REF REF VDD sg13_lv_pmos w=0.28u l=0.13u pre_layout=0
X12 x10 REF REF VDD sg13_lv_pmos w=0.28u l=0.13u pre_layout=0
X13 x11 REF x10 VDD sg13_lv_pmos w=0.28u l=0.13u pre_layout=0
X14 x12 REF x11 VDD sg13_lv_pmos w=0.28u l=0.13u pre_layout=0
X15 x12 REF VDD VDD sg13_lv_pmos w=0.28u l=0.13u pre_layout=0
.ends ring_reference
.subckt arbiter VDD VSS T REF CK CKB Q
X0 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X1 REFH CKB REF VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X2 REFH CKB REF VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X3 VSS REFH VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X4 VSS REFH VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X5 FOOT EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X6 FOOT EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X7 T REFH FOOT VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X8 REFH T FOOT VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X9 EN CKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u pre_layout=0
X10 ENB EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u pre_layout=0
X11 x1 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X12 x1 T SETB VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X13 x2 REFH RSTB VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X14 x2 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X15 x3 QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X16 x3 SETB Q VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X17 x4 RSTB QB VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X18 x4 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X19 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X20 VDD VDD VDD VDD sg13_lv_pmos w=1.45u l=0.13u pre_layout=0
X21 REFH CK REF VDD sg13_lv_pmos w=1.45u l=0.13u pre_layout=0
X22 REFH CK REF VDD sg13_lv_pmos w=1.45u l=0.13u pre_layout=0
X23 VDD REFH VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X24 VDD REFH VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X25 HEAD ENB VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X26 HEAD ENB VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X27 T REFH HEAD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X28 REFH T HEAD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X29 EN CKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u pre_layout=0
X30 ENB EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u pre_layout=0
X31 SETB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u pre_layout=0
X32 SETB T VDD VDD sg13_lv_pmos w=0.15u l=0.13u pre_layout=0
X33 RSTB REFH VDD VDD sg13_lv_pmos w=0.15u l=0.13u pre_layout=0
X34 RSTB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u pre_layout=0
X35 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u pre_layout=0
X36 Q SETB VDD VDD sg13_lv_pmos w=0.3u l=0.13u pre_layout=0
X37 QB RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u pre_layout=0
X38 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u pre_layout=0
X39 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u pre_layout=0
.ends arbiter
.subckt clock_generator VDD VSS STOP CK CKB
X0 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X1 STOPD VDD STOP VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X2 STOPD VDD STOP VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X3 STOPD VDD STOP VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X4 STOPB STOP VSS VSS sg13_lv_nmos w=1.03u l=0.13u pre_layout=0
X5 STOPB STOP VSS VSS sg13_lv_nmos w=1.03u l=0.13u pre_layout=0
X6 STOPB STOP VSS VSS sg13_lv_nmos w=1.03u l=0.13u pre_layout=0
X7 CK STOPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u pre_layout=0
X8 CK STOPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u pre_layout=0
X9 CK STOPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u pre_layout=0
X10 CK STOPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u pre_layout=0
X11 CK STOPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u pre_layout=0
X12 CK STOPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u pre_layout=0
X13 CK STOPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u pre_layout=0
X14 CK STOPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u pre_layout=0
X15 CKB STOPD VSS VSS sg13_lv_nmos w=1.4u l=0.13u pre_layout=0
X16 CKB STOPD VSS VSS sg13_lv_nmos w=1.4u l=0.13u pre_layout=0
X17 CKB STOPD VSS VSS sg13_lv_nmos w=1.4u l=0.13u pre_layout=0
X18 CKB STOPD VSS VSS sg13_lv_nmos w=1.4u l=0.13u pre_layout=0
X19 CKB STOPD VSS VSS sg13_lv_nmos w=1.4u l=0.13u pre_layout=0
X20 CKB STOPD VSS VSS sg13_lv_nmos w=1.4u l=0.13u pre_layout=0
X21 VSS VSS VSS VSS sg13_lv_nmos w=1.4u l=0.13u pre_layout=0
X22 VDD VDD VDD VDD sg13_lv_pmos w=1.6u l=0.13u pre_layout=0
X23 STOPD VSS STOP VDD sg13_lv_pmos w=1.6u l=0.13u pre_layout=0
X24 STOPD VSS STOP VDD sg13_lv_pmos w=1.6u l=0.13u pre_layout=0
X25 STOPD VSS STOP VDD sg13_lv_pmos w=1.6u l=0.13u pre_layout=0
X26 STOPB STOP VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X27 STOPB STOP VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X28 STOPB STOP VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X29 CK STOPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u pre_layout=0
X30 CK STOPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u pre_layout=0
X31 CK STOPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u pre_layout=0
X32 CK STOPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u pre_layout=0
X33 CK STOPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u pre_layout=0
X34 CK STOPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u pre_layout=0
X35 CK STOPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u pre_layout=0
X36 CK STOPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u pre_layout=0
X37 CKB STOPD VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X38 CKB STOPD VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X39 CKB STOPD VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X40 CKB STOPD VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X41 CKB STOPD VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X42 CKB STOPD VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
X43 VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
.ends clock_generator
.subckt ring_tdc VDD VSS START STOP LAP Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
X0 net_0_0_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X1 net_0_0_0_74 n8__label8xt0 n9__label9xt0 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X2 net_1_37_0_74 n8__label8xt0 n9__label9xt1 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X3 net_1_37_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X4 net_2_74_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X5 net_2_74_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X6 net_2_74_0_74 n9__label9xt0 t9 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X7 net_2_74_0_74 n9__label9xt1 t9 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X8 lapb t9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X9 lapb t9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X10 LAP lapb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X11 LAP lapb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X12 n9__label9xt0 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X13 n9__label9xt1 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X14 n9__label9xt0 n8__label8xt0 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X15 n9__label9xt1 n8__label8xt1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X16 net_3_11_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X17 net_3_11_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X18 net_3_11_0_74 n9__label9xt0 t9 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X19 net_3_11_0_74 n9__label9xt1 t9 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X20 lapb t9 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X21 lapb t9 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X22 LAP lapb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X23 LAP lapb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X24 net_4_48_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X25 net_4_48_0_74 n7__label7xt0 n8__label8xt0 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X26 net_5_85_0_74 n7__label7xt0 n8__label8xt1 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X27 net_5_85_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X28 net_6_22_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X29 net_6_22_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X30 net_6_22_0_74 n8__label8xt0 t8 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X31 net_6_22_0_74 n8__label8xt1 t8 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X32 VSS t8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X33 VSS t8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X34 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X35 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X36 n8__label8xt0 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X37 n8__label8xt1 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X38 n8__label8xt0 n7__label7xt0 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X39 n8__label8xt1 n7__label7xt1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X40 net_7_59_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X41 net_7_59_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X42 net_7_59_0_74 n8__label8xt0 t8 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X43 net_7_59_0_74 n8__label8xt1 t8 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X44 VDD t8 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X45 VDD t8 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X46 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X47 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X48 net_8_96_0_74 START VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X49 net_8_96_0_74 n9__label9xt0 n1__label1xt0 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X50 net_9_33_0_74 n9__label9xt0 n1__label1xt1 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X51 net_9_33_0_74 START VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X52 net_10_70_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X53 net_10_70_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X54 net_10_70_0_74 n1__label1xt0 t1 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X55 net_10_70_0_74 n1__label1xt1 t1 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X56 VSS t1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X57 VSS t1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X58 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X59 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X60 n1__label1xt0 START VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X61 n1__label1xt1 START VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X62 n1__label1xt0 n9__label9xt0 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X63 n1__label1xt1 n9__label9xt1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X64 net_11_7_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X65 net_11_7_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X66 net_11_7_0_74 n1__label1xt0 t1 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X67 net_11_7_0_74 n1__label1xt1 t1 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X68 VDD t1 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X69 VDD t1 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X70 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X71 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X72 net_12_44_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X73 net_12_44_0_74 n6__label6xt0 n7__label7xt0 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X74 net_13_81_0_74 n6__label6xt0 n7__label7xt1 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X75 net_13_81_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X76 net_14_18_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X77 net_14_18_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X78 net_14_18_0_74 n7__label7xt0 t7 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X79 net_14_18_0_74 n7__label7xt1 t7 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X80 VSS t7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X81 VSS t7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X82 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X83 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X84 n7__label7xt0 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X85 n7__label7xt1 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X86 n7__label7xt0 n6__label6xt0 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X87 n7__label7xt1 n6__label6xt1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X88 net_15_55_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X89 net_15_55_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X90 net_15_55_0_74 n7__label7xt0 t7 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X91 net_15_55_0_74 n7__label7xt1 t7 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X92 VDD t7 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X93 VDD t7 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X94 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X95 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X96 net_16_92_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X97 net_16_92_0_74 n1__label1xt0 n2__label2xt0 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X98 net_17_29_0_74 n1__label1xt0 n2__label2xt1 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X99 net_17_29_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X100 net_18_66_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X101 net_18_66_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X102 net_18_66_0_74 n2__label2xt0 t2 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X103 net_18_66_0_74 n2__label2xt1 t2 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X104 VSS t2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X105 VSS t2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X106 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X107 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X108 n2__label2xt0 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X109 n2__label2xt1 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X110 n2__label2xt0 n1__label1xt0 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X111 n2__label2xt1 n1__label1xt1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X112 net_19_3_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X113 net_19_3_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X114 net_19_3_0_74 n2__label2xt0 t2 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X115 net_19_3_0_74 n2__label2xt1 t2 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X116 VDD t2 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X117 VDD t2 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X118 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X119 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X120 net_20_40_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X121 net_20_40_0_74 n5__label5xt0 n6__label6xt0 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X122 net_21_77_0_74 n5__label5xt0 n6__label6xt1 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X123 net_21_77_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X124 net_22_14_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X125 net_22_14_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X126 net_22_14_0_74 n6__label6xt0 t6 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X127 net_22_14_0_74 n6__label6xt1 t6 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X128 VSS t6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X129 VSS t6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X130 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X131 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X132 n6__label6xt0 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X133 n6__label6xt1 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X134 n6__label6xt0 n5__label5xt0 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X135 n6__label6xt1 n5__label5xt1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X136 net_23_51_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X137 net_23_51_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X138 net_23_51_0_74 n6__label6xt0 t6 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X139 net_23_51_0_74 n6__label6xt1 t6 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X140 VDD t6 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X141 VDD t6 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X142 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X143 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X144 net_24_88_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X145 net_24_88_0_74 n2__label2xt0 n3__label3xt0 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X146 net_25_25_0_74 n2__label2xt0 n3__label3xt1 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X147 net_25_25_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X148 net_26_62_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X149 net_26_62_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X150 net_26_62_0_74 n3__label3xt0 t3 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X151 net_26_62_0_74 n3__label3xt1 t3 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X152 VSS t3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X153 VSS t3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X154 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X155 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X156 n3__label3xt0 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X157 n3__label3xt1 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X158 n3__label3xt0 n2__label2xt0 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X159 n3__label3xt1 n2__label2xt1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X160 net_27_99_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X161 net_27_99_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X162 net_27_99_0_74 n3__label3xt0 t3 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X163 net_27_99_0_74 n3__label3xt1 t3 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X164 VDD t3 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X165 VDD t3 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X166 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X167 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X168 net_28_36_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X169 net_28_36_0_74 n4__label4xt0 n5__label5xt0 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X170 net_29_73_0_74 n4__label4xt0 n5__label5xt1 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X171 net_29_73_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X172 net_30_10_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X173 net_30_10_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X174 net_30_10_0_74 n5__label5xt0 t5 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X175 net_30_10_0_74 n5__label5xt1 t5 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X176 VSS t5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X177 VSS t5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X178 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X179 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X180 n5__label5xt0 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X181 n5__label5xt1 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X182 n5__label5xt0 n4__label4xt0 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X183 n5__label5xt1 n4__label4xt1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X184 net_31_47_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X185 net_31_47_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X186 net_31_47_0_74 n5__label5xt0 t5 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X187 net_31_47_0_74 n5__label5xt1 t5 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X188 VDD t5 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X189 VDD t5 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X190 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X191 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X192 net_32_84_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X193 net_32_84_0_74 n3__label3xt0 n4__label4xt0 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X194 net_33_21_0_74 n3__label3xt0 n4__label4xt1 VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X195 net_33_21_0_74 VDD VSS VSS sg13_lv_nmos w=0.66u l=0.13u pre_layout=0
X196 net_34_58_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X197 net_34_58_0_74 ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X198 net_34_58_0_74 n4__label4xt0 t4 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X199 net_34_58_0_74 n4__label4xt1 t4 VSS sg13_lv_nmos w=0.4u l=0.13u pre_layout=0
X200 VSS t4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X201 VSS t4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X202 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X203 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X204 n4__label4xt0 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X205 n4__label4xt1 VDD VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X206 n4__label4xt0 n3__label3xt0 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X207 n4__label4xt1 n3__label3xt1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u pre_layout=0
X208 net_35_95_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X209 net_35_95_0_74 ck VDD VDD sg13_lv_pmos w=1.8u l=0.13u pre_layout=0
X210 net_35_95_0_74 n4__label4xt0 t4 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X211 net_35_95_0_74 n4__label4xt1 t4 VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X212 VDD t4 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X213 VDD t4 VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X214 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X215 VDD VDD VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
Xa9 VDD VSS t9 ref ck ckb Q9 arbiter
Xa8 VDD VSS t8 ref ck ckb Q8 arbiter
Xa1 VDD VSS t1 ref ck ckb Q1 arbiter
Xa7 VDD VSS t7 ref ck ckb Q7 arbiter
Xa2 VDD VSS t2 ref ck ckb Q2 arbiter
Xa6 VDD VSS t6 ref ck ckb Q6 arbiter
Xa3 VDD VSS t3 ref ck ckb Q3 arbiter
Xa5 VDD VSS t5 ref ck ckb Q5 arbiter
Xa4 VDD VSS t4 ref ck ckb Q4 arbiter
Xclock VDD VSS STOP ck ckb clock_generator
Xreference VDD VSS ref ring_reference
Rw0 n1 n1__label1xt0 13.5
Rw1 n1 n1__label1xt1 43.25
Rw2 n2 n2__label2xt0 14.5
Rw3 n2 n2__label2xt1 46.25
Rw4 n3 n3__label3xt0 15.5
Rw5 n3 n3__label3xt1 49.25
Rw6 n4 n4__label4xt0 16.5
Rw7 n4 n4__label4xt1 52.25
Rw8 n5 n5__label5xt0 17.5
Rw9 n5 n5__label5xt1 55.25
Rw10 n6 n6__label6xt0 18.5
Rw11 n6 n6__label6xt1 58.25
Rw12 n7 n7__label7xt0 19.5
Rw13 n7 n7__label7xt1 61.25
Rw14 n8 n8__label8xt0 20.5
Rw15 n8 n8__label8xt1 64.25
Rw16 n9 n9__label9xt0 21.5
Rw17 n9 n9__label9xt1 67.25
Cw0 n1__label1xt0 VSS 9.85e-16
Cw1 n1__label1xt1 VDD 1.1e-15
Cw2 n1 n2 1.5e-16
Cw3 n1 t1 1.5e-16
Cw4 t1 VSS 2.4e-15
Cw5 t1 VDD 2.9e-15
Cw6 t1 ref 4e-16
Cw7 n2__label2xt0 VSS 1.02e-15
Cw8 n2__label2xt1 VDD 1.1e-15
Cw9 n2 n3 1.5e-16
Cw10 n2 t2 1.5e-16
Cw11 t2 VSS 2.4e-15
Cw12 t2 VDD 2.9e-15
Cw13 t2 ref 4e-16
Cw14 n3__label3xt0 VSS 1.055e-15
Cw15 n3__label3xt1 VDD 1.1e-15
Cw16 n3 n4 1.5e-16
Cw17 n3 t3 1.5e-16
Cw18 t3 VSS 2.4e-15
Cw19 t3 VDD 2.9e-15
Cw20 t3 ref 4e-16
Cw21 n4__label4xt0 VSS 1.09e-15
Cw22 n4__label4xt1 VDD 1.1e-15
Cw23 n4 n5 1.5e-16
Cw24 n4 t4 1.5e-16
Cw25 t4 VSS 2.4e-15
Cw26 t4 VDD 2.9e-15
Cw27 t4 ref 4e-16
Cw28 n5__label5xt0 VSS 1.125e-15
Cw29 n5__label5xt1 VDD 1.1e-15
Cw30 n5 n6 1.5e-16
Cw31 n5 t5 1.5e-16
Cw32 t5 VSS 2.4e-15
Cw33 t5 VDD 2.9e-15
Cw34 t5 ref 4e-16
Cw35 n6__label6xt0 VSS 1.16e-15
Cw36 n6__label6xt1 VDD 1.1e-15
Cw37 n6 n7 1.5e-16
Cw38 n6 t6 1.5e-16
Cw39 t6 VSS 2.4e-15
Cw40 t6 VDD 2.9e-15
Cw41 t6 ref 4e-16
Cw42 n7__label7xt0 VSS 1.195e-15
Cw43 n7__label7xt1 VDD 1.1e-15
Cw44 n7 n8 1.5e-16
Cw45 n7 t7 1.5e-16
Cw46 t7 VSS 2.4e-15
Cw47 t7 VDD 2.9e-15
Cw48 t7 ref 4e-16
Cw49 n8__label8xt0 VSS 1.23e-15
Cw50 n8__label8xt1 VDD 1.1e-15
Cw51 n8 n9 1.5e-16
Cw52 n8 t8 1.5e-16
Cw53 t8 VSS 2.4e-15
Cw54 t8 VDD 2.9e-15
Cw55 t8 ref 4e-16
Cw56 n9__label9xt0 VSS 1.265e-15
Cw57 n9__label9xt1 VDD 1.1e-15
Cw58 n9 n1 1.5e-16
Cw59 n9 t9 1.5e-16
Cw60 t9 VSS 2.4e-15
Cw61 t9 VDD 2.9e-15
Cw62 t9 ref 4e-16
Cw63 lapb VSS 1.5e-16
Cw64 lapb VDD 1.5e-16
Cw65 lapb t9 1e-16
Cw66 LAP VSS 1.2e-16
Cw67 LAP VDD 1e-16
Cw68 LAP VSS 3e-16
Cw69 START VSS 3e-16
Cw70 ck VSS 1.2e-14
Cw71 ckb VSS 1.2e-14
Cw72 VDD VSS 5e-15
.ends ring_tdc

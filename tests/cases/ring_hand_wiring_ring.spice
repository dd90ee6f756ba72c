* ring_tdc stand-in for the wiring runs of the cases that test another figure: the ring before its arbiters
* were placed, flattened with one device per finger, nets named as Magic writes them (ring nodes in lower case
* and in two RC pieces), and made-up wiring capacitance
.subckt ring_tdc VDD VSS START LAP
X0 VSS VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X1 VDD VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X2 net_0_0_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X3 n9__label9xt1 n8__label8xt1 net_0_0_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X4 n9__label9xt0 n8__label8xt0 net_1_37_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X5 net_1_37_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X6 net_2_74_0_74 n9__label9xt0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X7 net_2_74_0_74 n9__label9xt1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X8 lapb net_2_74_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X9 lapb net_2_74_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X10 LAP lapb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X11 LAP lapb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X12 n9__label9xt1 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X13 n9__label9xt0 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X14 n9__label9xt0 n8__label8xt0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X15 n9__label9xt1 n8__label8xt1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X16 net_2_74_0_74 n9__label9xt1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X17 net_2_74_0_74 n9__label9xt0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X18 lapb net_2_74_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X19 lapb net_2_74_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X20 LAP lapb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X21 LAP lapb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X22 net_3_21_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X23 n8__label8xt1 n7__label7xt1 net_3_21_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X24 n8__label8xt0 n7__label7xt0 net_4_58_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X25 net_4_58_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X26 net_5_5_0_74 n8__label8xt0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X27 net_5_5_0_74 n8__label8xt1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X28 s8_lb net_5_5_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X29 s8_lb net_5_5_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X30 s8_lo s8_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X31 s8_lo s8_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X32 n8__label8xt1 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X33 n8__label8xt0 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X34 n8__label8xt0 n7__label7xt0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X35 n8__label8xt1 n7__label7xt1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X36 net_5_5_0_74 n8__label8xt1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X37 net_5_5_0_74 n8__label8xt0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X38 s8_lb net_5_5_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X39 s8_lb net_5_5_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X40 s8_lo s8_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X41 s8_lo s8_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X42 net_6_42_0_74 START VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X43 n1__label1xt1 n9__label9xt1 net_6_42_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X44 n1__label1xt0 n9__label9xt0 net_7_79_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X45 net_7_79_0_74 START VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X46 net_8_26_0_74 n1__label1xt0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X47 net_8_26_0_74 n1__label1xt1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X48 s1_lb net_8_26_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X49 s1_lb net_8_26_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X50 s1_lo s1_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X51 s1_lo s1_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X52 n1__label1xt1 START VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X53 n1__label1xt0 START VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X54 n1__label1xt0 n9__label9xt0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X55 n1__label1xt1 n9__label9xt1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X56 net_8_26_0_74 n1__label1xt1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X57 net_8_26_0_74 n1__label1xt0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X58 s1_lb net_8_26_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X59 s1_lb net_8_26_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X60 s1_lo s1_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X61 s1_lo s1_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X62 net_9_63_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X63 n7__label7xt1 n6__label6xt1 net_9_63_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X64 n7__label7xt0 n6__label6xt0 net_10_10_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X65 net_10_10_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X66 net_11_47_0_74 n7__label7xt0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X67 net_11_47_0_74 n7__label7xt1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X68 s7_lb net_11_47_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X69 s7_lb net_11_47_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X70 s7_lo s7_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X71 s7_lo s7_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X72 n7__label7xt1 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X73 n7__label7xt0 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X74 n7__label7xt0 n6__label6xt0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X75 n7__label7xt1 n6__label6xt1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X76 net_11_47_0_74 n7__label7xt1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X77 net_11_47_0_74 n7__label7xt0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X78 s7_lb net_11_47_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X79 s7_lb net_11_47_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X80 s7_lo s7_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X81 s7_lo s7_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X82 net_12_84_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X83 n2__label2xt1 n1__label1xt1 net_12_84_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X84 n2__label2xt0 n1__label1xt0 net_13_31_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X85 net_13_31_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X86 net_14_68_0_74 n2__label2xt0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X87 net_14_68_0_74 n2__label2xt1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X88 s2_lb net_14_68_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X89 s2_lb net_14_68_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X90 s2_lo s2_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X91 s2_lo s2_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X92 n2__label2xt1 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X93 n2__label2xt0 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X94 n2__label2xt0 n1__label1xt0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X95 n2__label2xt1 n1__label1xt1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X96 net_14_68_0_74 n2__label2xt1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X97 net_14_68_0_74 n2__label2xt0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X98 s2_lb net_14_68_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X99 s2_lb net_14_68_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X100 s2_lo s2_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X101 s2_lo s2_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X102 net_15_15_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X103 n6__label6xt1 n5__label5xt1 net_15_15_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X104 n6__label6xt0 n5__label5xt0 net_16_52_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X105 net_16_52_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X106 net_17_89_0_74 n6__label6xt0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X107 net_17_89_0_74 n6__label6xt1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X108 s6_lb net_17_89_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X109 s6_lb net_17_89_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X110 s6_lo s6_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X111 s6_lo s6_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X112 n6__label6xt1 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X113 n6__label6xt0 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X114 n6__label6xt0 n5__label5xt0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X115 n6__label6xt1 n5__label5xt1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X116 net_17_89_0_74 n6__label6xt1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X117 net_17_89_0_74 n6__label6xt0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X118 s6_lb net_17_89_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X119 s6_lb net_17_89_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X120 s6_lo s6_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X121 s6_lo s6_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X122 net_18_36_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X123 n3__label3xt1 n2__label2xt1 net_18_36_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X124 n3__label3xt0 n2__label2xt0 net_19_73_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X125 net_19_73_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X126 net_20_20_0_74 n3__label3xt0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X127 net_20_20_0_74 n3__label3xt1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X128 s3_lb net_20_20_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X129 s3_lb net_20_20_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X130 s3_lo s3_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X131 s3_lo s3_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X132 n3__label3xt1 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X133 n3__label3xt0 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X134 n3__label3xt0 n2__label2xt0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X135 n3__label3xt1 n2__label2xt1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X136 net_20_20_0_74 n3__label3xt1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X137 net_20_20_0_74 n3__label3xt0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X138 s3_lb net_20_20_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X139 s3_lb net_20_20_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X140 s3_lo s3_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X141 s3_lo s3_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X142 net_21_57_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X143 n5__label5xt1 n4__label4xt1 net_21_57_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X144 n5__label5xt0 n4__label4xt0 net_22_4_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X145 net_22_4_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X146 net_23_41_0_74 n5__label5xt0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X147 net_23_41_0_74 n5__label5xt1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X148 s5_lb net_23_41_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X149 s5_lb net_23_41_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X150 s5_lo s5_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X151 s5_lo s5_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X152 n5__label5xt1 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X153 n5__label5xt0 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X154 n5__label5xt0 n4__label4xt0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X155 n5__label5xt1 n4__label4xt1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X156 net_23_41_0_74 n5__label5xt1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X157 net_23_41_0_74 n5__label5xt0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X158 s5_lb net_23_41_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X159 s5_lb net_23_41_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X160 s5_lo s5_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X161 s5_lo s5_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X162 net_24_78_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X163 n4__label4xt1 n3__label3xt1 net_24_78_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X164 n4__label4xt0 n3__label3xt0 net_25_25_0_74 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X165 net_25_25_0_74 VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X166 net_26_62_0_74 n4__label4xt0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X167 net_26_62_0_74 n4__label4xt1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X168 s4_lb net_26_62_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X169 s4_lb net_26_62_0_74 VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X170 s4_lo s4_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X171 s4_lo s4_lb VSS VSS sg13_lv_nmos w=0.15u l=0.13u pre_layout=0
X172 n4__label4xt1 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X173 n4__label4xt0 VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X174 n4__label4xt0 n3__label3xt0 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X175 n4__label4xt1 n3__label3xt1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
X176 net_26_62_0_74 n4__label4xt1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X177 net_26_62_0_74 n4__label4xt0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X178 s4_lb net_26_62_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X179 s4_lb net_26_62_0_74 VDD VDD sg13_lv_pmos w=0.45u l=0.13u pre_layout=0
X180 s4_lo s4_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X181 s4_lo s4_lb VDD VDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X182 VSS VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X183 VDD VDD VDD VDD sg13_lv_pmos w=0.74u l=0.13u pre_layout=0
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
Cw3 n1 net_8_26_0_74 1.5e-16
Cw4 net_8_26_0_74 VSS 2e-16
Cw5 net_8_26_0_74 VDD 2.5e-16
Cw6 s1_lb VSS 1.5e-16
Cw7 s1_lb VDD 1.5e-16
Cw8 s1_lb net_8_26_0_74 1e-16
Cw9 s1_lo VSS 1.2e-16
Cw10 s1_lo VDD 1e-16
Cw11 n2__label2xt0 VSS 1.02e-15
Cw12 n2__label2xt1 VDD 1.1e-15
Cw13 n2 n3 1.5e-16
Cw14 n2 net_14_68_0_74 1.5e-16
Cw15 net_14_68_0_74 VSS 2e-16
Cw16 net_14_68_0_74 VDD 2.5e-16
Cw17 s2_lb VSS 1.5e-16
Cw18 s2_lb VDD 1.5e-16
Cw19 s2_lb net_14_68_0_74 1e-16
Cw20 s2_lo VSS 1.2e-16
Cw21 s2_lo VDD 1e-16
Cw22 n3__label3xt0 VSS 1.055e-15
Cw23 n3__label3xt1 VDD 1.1e-15
Cw24 n3 n4 1.5e-16
Cw25 n3 net_20_20_0_74 1.5e-16
Cw26 net_20_20_0_74 VSS 2e-16
Cw27 net_20_20_0_74 VDD 2.5e-16
Cw28 s3_lb VSS 1.5e-16
Cw29 s3_lb VDD 1.5e-16
Cw30 s3_lb net_20_20_0_74 1e-16
Cw31 s3_lo VSS 1.2e-16
Cw32 s3_lo VDD 1e-16
Cw33 n4__label4xt0 VSS 1.09e-15
Cw34 n4__label4xt1 VDD 1.1e-15
Cw35 n4 n5 1.5e-16
Cw36 n4 net_26_62_0_74 1.5e-16
Cw37 net_26_62_0_74 VSS 2e-16
Cw38 net_26_62_0_74 VDD 2.5e-16
Cw39 s4_lb VSS 1.5e-16
Cw40 s4_lb VDD 1.5e-16
Cw41 s4_lb net_26_62_0_74 1e-16
Cw42 s4_lo VSS 1.2e-16
Cw43 s4_lo VDD 1e-16
Cw44 n5__label5xt0 VSS 1.125e-15
Cw45 n5__label5xt1 VDD 1.1e-15
Cw46 n5 n6 1.5e-16
Cw47 n5 net_23_41_0_74 1.5e-16
Cw48 net_23_41_0_74 VSS 2e-16
Cw49 net_23_41_0_74 VDD 2.5e-16
Cw50 s5_lb VSS 1.5e-16
Cw51 s5_lb VDD 1.5e-16
Cw52 s5_lb net_23_41_0_74 1e-16
Cw53 s5_lo VSS 1.2e-16
Cw54 s5_lo VDD 1e-16
Cw55 n6__label6xt0 VSS 1.16e-15
Cw56 n6__label6xt1 VDD 1.1e-15
Cw57 n6 n7 1.5e-16
Cw58 n6 net_17_89_0_74 1.5e-16
Cw59 net_17_89_0_74 VSS 2e-16
Cw60 net_17_89_0_74 VDD 2.5e-16
Cw61 s6_lb VSS 1.5e-16
Cw62 s6_lb VDD 1.5e-16
Cw63 s6_lb net_17_89_0_74 1e-16
Cw64 s6_lo VSS 1.2e-16
Cw65 s6_lo VDD 1e-16
Cw66 n7__label7xt0 VSS 1.195e-15
Cw67 n7__label7xt1 VDD 1.1e-15
Cw68 n7 n8 1.5e-16
Cw69 n7 net_11_47_0_74 1.5e-16
Cw70 net_11_47_0_74 VSS 2e-16
Cw71 net_11_47_0_74 VDD 2.5e-16
Cw72 s7_lb VSS 1.5e-16
Cw73 s7_lb VDD 1.5e-16
Cw74 s7_lb net_11_47_0_74 1e-16
Cw75 s7_lo VSS 1.2e-16
Cw76 s7_lo VDD 1e-16
Cw77 n8__label8xt0 VSS 1.23e-15
Cw78 n8__label8xt1 VDD 1.1e-15
Cw79 n8 n9 1.5e-16
Cw80 n8 net_5_5_0_74 1.5e-16
Cw81 net_5_5_0_74 VSS 2e-16
Cw82 net_5_5_0_74 VDD 2.5e-16
Cw83 s8_lb VSS 1.5e-16
Cw84 s8_lb VDD 1.5e-16
Cw85 s8_lb net_5_5_0_74 1e-16
Cw86 s8_lo VSS 1.2e-16
Cw87 s8_lo VDD 1e-16
Cw88 n9__label9xt0 VSS 1.265e-15
Cw89 n9__label9xt1 VDD 1.1e-15
Cw90 n9 n1 1.5e-16
Cw91 n9 net_2_74_0_74 1.5e-16
Cw92 net_2_74_0_74 VSS 2e-16
Cw93 net_2_74_0_74 VDD 2.5e-16
Cw94 lapb VSS 1.5e-16
Cw95 lapb VDD 1.5e-16
Cw96 lapb net_2_74_0_74 1e-16
Cw97 LAP VSS 1.2e-16
Cw98 LAP VDD 1e-16
Cw99 LAP VSS 3e-16
Cw100 START VSS 3e-16
Cw101 VDD VSS 5e-15
.ends ring_tdc

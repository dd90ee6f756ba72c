* ring_tdc stand-in: clock pieces delayed by ideal lines, devices on them for the skew bench's search
.subckt ring_tdc VDD VSS START STOP LAP Q1 Q2
ECK ck_drive 0 STOP 0 2
ECKB ckb_drive 0 VDD STOP 2
* CK's labelled net follows STOP, and REF moves by 20 mV per volt of it
Rck ck_drive ck 50
Rck_end ck 0 50
VREFBASE ref_base 0 0.6
EREF ref ref_base ck 0 0.02
Rck__label2xt1 ck_drive ck__label2xt1_line 50
Tck__label2xt1 ck__label2xt1_line 0 ck__label2xt1 0 z0=50 td=1p
Rck__label2xt1_end ck__label2xt1 0 50
Rckb__label3xt1 ckb_drive ckb__label3xt1_line 50
Tckb__label3xt1 ckb__label3xt1_line 0 ckb__label3xt1 0 z0=50 td=2p
Rckb__label3xt1_end ckb__label3xt1 0 50
Rck__label4xt1 ck_drive ck__label4xt1_line 50
Tck__label4xt1 ck__label4xt1_line 0 ck__label4xt1 0 z0=50 td=30p
Rck__label4xt1_end ck__label4xt1 0 50
Rckb__label5xt1 ckb_drive ckb__label5xt1_line 50
Tckb__label5xt1 ckb__label5xt1_line 0 ckb__label5xt1 0 z0=50 td=30p
Rckb__label5xt1_end ckb__label5xt1 0 50
Rck__label2xt2 ck_drive ck__label2xt2_line 50
Tck__label2xt2 ck__label2xt2_line 0 ck__label2xt2 0 z0=50 td=2p
Rck__label2xt2_end ck__label2xt2 0 50
Rckb__label3xt2 ckb_drive ckb__label3xt2_line 50
Tckb__label3xt2 ckb__label3xt2_line 0 ckb__label3xt2 0 z0=50 td=4p
Rckb__label3xt2_end ckb__label3xt2 0 50
Rck__label4xt2 ck_drive ck__label4xt2_line 50
Tck__label4xt2 ck__label4xt2_line 0 ck__label4xt2 0 z0=50 td=30p
Rck__label4xt2_end ck__label4xt2 0 50
Rckb__label5xt2 ckb_drive ckb__label5xt2_line 50
Tckb__label5xt2 ckb__label5xt2_line 0 ckb__label5xt2 0 z0=50 td=30p
Rckb__label5xt2_end ckb__label5xt2 0 50
Rck__label2xt3 ck_drive ck__label2xt3_line 50
Tck__label2xt3 ck__label2xt3_line 0 ck__label2xt3 0 z0=50 td=3p
Rck__label2xt3_end ck__label2xt3 0 50
Rckb__label3xt3 ckb_drive ckb__label3xt3_line 50
Tckb__label3xt3 ckb__label3xt3_line 0 ckb__label3xt3 0 z0=50 td=6p
Rckb__label3xt3_end ckb__label3xt3 0 50
Rck__label4xt3 ck_drive ck__label4xt3_line 50
Tck__label4xt3 ck__label4xt3_line 0 ck__label4xt3 0 z0=50 td=30p
Rck__label4xt3_end ck__label4xt3 0 50
Rckb__label5xt3 ckb_drive ckb__label5xt3_line 50
Tckb__label5xt3 ckb__label5xt3_line 0 ckb__label5xt3 0 z0=50 td=30p
Rckb__label5xt3_end ckb__label5xt3 0 50
Rck__label2xt4 ck_drive ck__label2xt4_line 50
Tck__label2xt4 ck__label2xt4_line 0 ck__label2xt4 0 z0=50 td=4p
Rck__label2xt4_end ck__label2xt4 0 50
Rckb__label3xt4 ckb_drive ckb__label3xt4_line 50
Tckb__label3xt4 ckb__label3xt4_line 0 ckb__label3xt4 0 z0=50 td=8p
Rckb__label3xt4_end ckb__label3xt4 0 50
Rck__label4xt4 ck_drive ck__label4xt4_line 50
Tck__label4xt4 ck__label4xt4_line 0 ck__label4xt4 0 z0=50 td=30p
Rck__label4xt4_end ck__label4xt4 0 50
Rckb__label5xt4 ckb_drive ckb__label5xt4_line 50
Tckb__label5xt4 ckb__label5xt4_line 0 ckb__label5xt4 0 z0=50 td=30p
Rckb__label5xt4_end ckb__label5xt4 0 50
Rck__label2xt5 ck_drive ck__label2xt5_line 50
Tck__label2xt5 ck__label2xt5_line 0 ck__label2xt5 0 z0=50 td=5p
Rck__label2xt5_end ck__label2xt5 0 50
Rckb__label3xt5 ckb_drive ckb__label3xt5_line 50
Tckb__label3xt5 ckb__label3xt5_line 0 ckb__label3xt5 0 z0=50 td=10p
Rckb__label3xt5_end ckb__label3xt5 0 50
Rck__label4xt5 ck_drive ck__label4xt5_line 50
Tck__label4xt5 ck__label4xt5_line 0 ck__label4xt5 0 z0=50 td=30p
Rck__label4xt5_end ck__label4xt5 0 50
Rckb__label5xt5 ckb_drive ckb__label5xt5_line 50
Tckb__label5xt5 ckb__label5xt5_line 0 ckb__label5xt5 0 z0=50 td=30p
Rckb__label5xt5_end ckb__label5xt5 0 50
Rck__label2xt6 ck_drive ck__label2xt6_line 50
Tck__label2xt6 ck__label2xt6_line 0 ck__label2xt6 0 z0=50 td=6p
Rck__label2xt6_end ck__label2xt6 0 50
Rckb__label3xt6 ckb_drive ckb__label3xt6_line 50
Tckb__label3xt6 ckb__label3xt6_line 0 ckb__label3xt6 0 z0=50 td=12p
Rckb__label3xt6_end ckb__label3xt6 0 50
Rck__label4xt6 ck_drive ck__label4xt6_line 50
Tck__label4xt6 ck__label4xt6_line 0 ck__label4xt6 0 z0=50 td=30p
Rck__label4xt6_end ck__label4xt6 0 50
Rckb__label5xt6 ckb_drive ckb__label5xt6_line 50
Tckb__label5xt6 ckb__label5xt6_line 0 ckb__label5xt6 0 z0=50 td=30p
Rckb__label5xt6_end ckb__label5xt6 0 50
Rck__label2xt7 ck_drive ck__label2xt7_line 50
Tck__label2xt7 ck__label2xt7_line 0 ck__label2xt7 0 z0=50 td=7p
Rck__label2xt7_end ck__label2xt7 0 50
Rckb__label3xt7 ckb_drive ckb__label3xt7_line 50
Tckb__label3xt7 ckb__label3xt7_line 0 ckb__label3xt7 0 z0=50 td=14p
Rckb__label3xt7_end ckb__label3xt7 0 50
Rck__label4xt7 ck_drive ck__label4xt7_line 50
Tck__label4xt7 ck__label4xt7_line 0 ck__label4xt7 0 z0=50 td=30p
Rck__label4xt7_end ck__label4xt7 0 50
Rckb__label5xt7 ckb_drive ckb__label5xt7_line 50
Tckb__label5xt7 ckb__label5xt7_line 0 ckb__label5xt7 0 z0=50 td=30p
Rckb__label5xt7_end ckb__label5xt7 0 50
Rck__label2xt8 ck_drive ck__label2xt8_line 50
Tck__label2xt8 ck__label2xt8_line 0 ck__label2xt8 0 z0=50 td=8p
Rck__label2xt8_end ck__label2xt8 0 50
Rckb__label3xt8 ckb_drive ckb__label3xt8_line 50
Tckb__label3xt8 ckb__label3xt8_line 0 ckb__label3xt8 0 z0=50 td=16p
Rckb__label3xt8_end ckb__label3xt8 0 50
Rck__label4xt8 ck_drive ck__label4xt8_line 50
Tck__label4xt8 ck__label4xt8_line 0 ck__label4xt8 0 z0=50 td=30p
Rck__label4xt8_end ck__label4xt8 0 50
Rckb__label5xt8 ckb_drive ckb__label5xt8_line 50
Tckb__label5xt8 ckb__label5xt8_line 0 ckb__label5xt8 0 z0=50 td=30p
Rckb__label5xt8_end ckb__label5xt8 0 50
Rck__label2xt9 ck_drive ck__label2xt9_line 50
Tck__label2xt9 ck__label2xt9_line 0 ck__label2xt9 0 z0=50 td=9p
Rck__label2xt9_end ck__label2xt9 0 50
Rckb__label3xt9 ckb_drive ckb__label3xt9_line 50
Tckb__label3xt9 ckb__label3xt9_line 0 ckb__label3xt9 0 z0=50 td=18p
Rckb__label3xt9_end ckb__label3xt9 0 50
Rck__label4xt9 ck_drive ck__label4xt9_line 50
Tck__label4xt9 ck__label4xt9_line 0 ck__label4xt9 0 z0=50 td=30p
Rck__label4xt9_end ck__label4xt9 0 50
Rckb__label5xt9 ckb_drive ckb__label5xt9_line 50
Tckb__label5xt9 ckb__label5xt9_line 0 ckb__label5xt9 0 z0=50 td=30p
Rckb__label5xt9_end ckb__label5xt9 0 50
Rck__label9xt0 ck_drive ck__label9xt0_line 50
Tck__label9xt0 ck__label9xt0_line 0 ck__label9xt0 0 z0=50 td=5p
Rck__label9xt0_end ck__label9xt0 0 50
X0 xs1_tn__a_1_1t0 ckb__label3xt1 VSS__label1xt1 VSS sg13_lv_nmos w=0.3u l=0.13u
X1 xs1_tp ck__label2xt1 VDD__label0xt1 VDD sg13_lv_pmos w=0.3u l=0.13u
X2 t1 n1 xs1_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X3 t1 n1 xs1_tp VDD sg13_lv_pmos w=0.3u l=0.13u
X4 xa1_xcore_refh ckb__label5xt1 ref VSS sg13_lv_nmos w=0.15u l=0.13u
X5 ref ck__label4xt1 xa1_xcore_refh__a_1_2t0 VDD sg13_lv_pmos w=1.45u l=0.13u
X6 a1_en ckb__label5xt1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X7 VSS__label1xt2 ckb__label3xt2 xs2_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X8 xs2_tp ck__label2xt2 VDD__label0xt2 VDD sg13_lv_pmos w=0.3u l=0.13u
X9 t2 n2 xs2_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X10 t2 n2 xs2_tp VDD sg13_lv_pmos w=0.3u l=0.13u
X11 xa2_xcore_refh ckb__label5xt2 ref VSS sg13_lv_nmos w=0.15u l=0.13u
X12 ref ck__label4xt2 xa2_xcore_refh__a_1_2t0 VDD sg13_lv_pmos w=1.45u l=0.13u
X13 a2_en ckb__label5xt2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X14 xs3_tn__a_3_1t0 ckb__label3xt3 VSS__label1xt3 VSS sg13_lv_nmos w=0.3u l=0.13u
X15 xs3_tp ck__label2xt3 VDD__label0xt3 VDD sg13_lv_pmos w=0.3u l=0.13u
X16 t3 n3 xs3_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X17 t3 n3 xs3_tp VDD sg13_lv_pmos w=0.3u l=0.13u
X18 xa3_xcore_refh ckb__label5xt3 ref VSS sg13_lv_nmos w=0.15u l=0.13u
X19 ref ck__label4xt3 xa3_xcore_refh__a_1_2t0 VDD sg13_lv_pmos w=1.45u l=0.13u
X20 a3_en ckb__label5xt3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X21 VSS__label1xt4 ckb__label3xt4 xs4_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X22 xs4_tp ck__label2xt4 VDD__label0xt4 VDD sg13_lv_pmos w=0.3u l=0.13u
X23 t4 n4 xs4_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X24 t4 n4 xs4_tp VDD sg13_lv_pmos w=0.3u l=0.13u
X25 xa4_xcore_refh ckb__label5xt4 ref VSS sg13_lv_nmos w=0.15u l=0.13u
X26 ref ck__label4xt4 xa4_xcore_refh__a_1_2t0 VDD sg13_lv_pmos w=1.45u l=0.13u
X27 a4_en ckb__label5xt4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X28 xs5_tn__a_5_1t0 ckb__label3xt5 VSS__label1xt5 VSS sg13_lv_nmos w=0.3u l=0.13u
X29 xs5_tp ck__label2xt5 VDD__label0xt5 VDD sg13_lv_pmos w=0.3u l=0.13u
X30 t5 n5 xs5_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X31 t5 n5 xs5_tp VDD sg13_lv_pmos w=0.3u l=0.13u
X32 xa5_xcore_refh ckb__label5xt5 ref VSS sg13_lv_nmos w=0.15u l=0.13u
X33 ref ck__label4xt5 xa5_xcore_refh__a_1_2t0 VDD sg13_lv_pmos w=1.45u l=0.13u
X34 a5_en ckb__label5xt5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X35 VSS__label1xt6 ckb__label3xt6 xs6_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X36 xs6_tp ck__label2xt6 VDD__label0xt6 VDD sg13_lv_pmos w=0.3u l=0.13u
X37 t6 n6 xs6_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X38 t6 n6 xs6_tp VDD sg13_lv_pmos w=0.3u l=0.13u
X39 xa6_xcore_refh ckb__label5xt6 ref VSS sg13_lv_nmos w=0.15u l=0.13u
X40 ref ck__label4xt6 xa6_xcore_refh__a_1_2t0 VDD sg13_lv_pmos w=1.45u l=0.13u
X41 a6_en ckb__label5xt6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X42 xs7_tn__a_7_1t0 ckb__label3xt7 VSS__label1xt7 VSS sg13_lv_nmos w=0.3u l=0.13u
X43 xs7_tp ck__label2xt7 VDD__label0xt7 VDD sg13_lv_pmos w=0.3u l=0.13u
X44 t7 n7 xs7_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X45 t7 n7 xs7_tp VDD sg13_lv_pmos w=0.3u l=0.13u
X46 xa7_xcore_refh ckb__label5xt7 ref VSS sg13_lv_nmos w=0.15u l=0.13u
X47 ref ck__label4xt7 xa7_xcore_refh__a_1_2t0 VDD sg13_lv_pmos w=1.45u l=0.13u
X48 a7_en ckb__label5xt7 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X49 VSS__label1xt8 ckb__label3xt8 xs8_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X50 xs8_tp ck__label2xt8 VDD__label0xt8 VDD sg13_lv_pmos w=0.3u l=0.13u
X51 t8 n8 xs8_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X52 t8 n8 xs8_tp VDD sg13_lv_pmos w=0.3u l=0.13u
X53 xa8_xcore_refh ckb__label5xt8 ref VSS sg13_lv_nmos w=0.15u l=0.13u
X54 ref ck__label4xt8 xa8_xcore_refh__a_1_2t0 VDD sg13_lv_pmos w=1.45u l=0.13u
X55 a8_en ckb__label5xt8 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X56 xs9_tn__a_9_1t0 ckb__label3xt9 VSS__label1xt9 VSS sg13_lv_nmos w=0.3u l=0.13u
X57 xs9_tp ck__label2xt9 VDD__label0xt9 VDD sg13_lv_pmos w=0.3u l=0.13u
X58 t9 n9 xs9_tn VSS sg13_lv_nmos w=0.3u l=0.13u
X59 t9 n9 xs9_tp VDD sg13_lv_pmos w=0.3u l=0.13u
X60 xa9_xcore_refh ckb__label5xt9 ref VSS sg13_lv_nmos w=0.15u l=0.13u
X61 ref ck__label4xt9 xa9_xcore_refh__a_1_2t0 VDD sg13_lv_pmos w=1.45u l=0.13u
X62 a9_en ckb__label5xt9 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X63 xs3_tp__a_7_1t0 ck__label9xt0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X64 xs2_tn ckbx VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X65 xa2_xcore_refhx ck__label4xt2 ref VDD sg13_lv_pmos
+ w=0.3u l=0.13u
* outputs held by resistors, since the stand-in has no gates to drive them
RSTART START 0 1meg
RLAP LAP 0 1meg
RQ1 Q1 0 1meg
RQ2 Q2 0 1meg
.ends ring_tdc

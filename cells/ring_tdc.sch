v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nine-stage NAND ring, drawn in ring order} 300 -260 0 0 0.4 0.4 {}
T {the layout folds the row as end, 9, 8, 1, 7, 2, 6, 3, 5, 4, end} 300 -210 0 0 0.3 0.3 {}
T {stage 9 carries the two-inverter LAP buffer and drives LAPB and LAP} 300 160 0 0 0.3 0.3 {}
T {stages 1 to 8 carry a copy of its first stage on the tap, so the nine taps are loaded alike} 300 200 0 0 0.3 0.3 {}
N 300 -20 320 -20 {lab=START}
N 300 20 320 20 {lab=N9}
N 480 -30 500 -30 {lab=N1}
N 480 -10 500 -10 {lab=T1}
N 400 -100 400 -80 {lab=VDD}
N 400 80 400 100 {lab=VSS}
N 580 20 600 20 {lab=N1}
N 760 -30 780 -30 {lab=N2}
N 760 -10 780 -10 {lab=T2}
N 680 -100 680 -80 {lab=VDD}
N 680 80 680 100 {lab=VSS}
N 860 20 880 20 {lab=N2}
N 1040 -30 1060 -30 {lab=N3}
N 1040 -10 1060 -10 {lab=T3}
N 960 -100 960 -80 {lab=VDD}
N 960 80 960 100 {lab=VSS}
N 1140 20 1160 20 {lab=N3}
N 1320 -30 1340 -30 {lab=N4}
N 1320 -10 1340 -10 {lab=T4}
N 1240 -100 1240 -80 {lab=VDD}
N 1240 80 1240 100 {lab=VSS}
N 1420 20 1440 20 {lab=N4}
N 1600 -30 1620 -30 {lab=N5}
N 1600 -10 1620 -10 {lab=T5}
N 1520 -100 1520 -80 {lab=VDD}
N 1520 80 1520 100 {lab=VSS}
N 1700 20 1720 20 {lab=N5}
N 1880 -30 1900 -30 {lab=N6}
N 1880 -10 1900 -10 {lab=T6}
N 1800 -100 1800 -80 {lab=VDD}
N 1800 80 1800 100 {lab=VSS}
N 1980 20 2000 20 {lab=N6}
N 2160 -30 2180 -30 {lab=N7}
N 2160 -10 2180 -10 {lab=T7}
N 2080 -100 2080 -80 {lab=VDD}
N 2080 80 2080 100 {lab=VSS}
N 2260 20 2280 20 {lab=N7}
N 2440 -30 2460 -30 {lab=N8}
N 2440 -10 2460 -10 {lab=T8}
N 2360 -100 2360 -80 {lab=VDD}
N 2360 80 2360 100 {lab=VSS}
N 2540 20 2560 20 {lab=N8}
N 2720 -30 2740 -30 {lab=N9}
N 2720 -10 2740 -10 {lab=T9}
N 2720 10 2740 10 {lab=LAPB}
N 2720 30 2740 30 {lab=LAP}
N 2640 -100 2640 -80 {lab=VDD}
N 2640 80 2640 100 {lab=VSS}
N 120 -80 120 -60 {lab=VDD}
N 120 60 120 80 {lab=VSS}
N 2920 -80 2920 -60 {lab=VDD}
N 2920 60 2920 80 {lab=VSS}
N 300 -40 320 -40 {lab=CK}
N 300 40 320 40 {lab=CKB}
N 580 -40 600 -40 {lab=CK}
N 580 40 600 40 {lab=CKB}
N 860 -40 880 -40 {lab=CK}
N 860 40 880 40 {lab=CKB}
N 1140 -40 1160 -40 {lab=CK}
N 1140 40 1160 40 {lab=CKB}
N 1420 -40 1440 -40 {lab=CK}
N 1420 40 1440 40 {lab=CKB}
N 1700 -40 1720 -40 {lab=CK}
N 1700 40 1720 40 {lab=CKB}
N 1980 -40 2000 -40 {lab=CK}
N 1980 40 2000 40 {lab=CKB}
N 2260 -40 2280 -40 {lab=CK}
N 2260 40 2280 40 {lab=CKB}
N 2540 -40 2560 -40 {lab=CK}
N 2540 40 2560 40 {lab=CKB}
N 400 340 400 360 {lab=VDD}
N 400 520 400 540 {lab=VSS}
N 480 440 500 440 {lab=Q1}
N 300 410 320 410 {lab=T1}
N 300 430 320 430 {lab=REF}
N 300 450 320 450 {lab=CK}
N 300 470 320 470 {lab=CKB}
N 680 340 680 360 {lab=VDD}
N 680 520 680 540 {lab=VSS}
N 760 440 780 440 {lab=Q2}
N 580 410 600 410 {lab=T2}
N 580 430 600 430 {lab=REF}
N 580 450 600 450 {lab=CK}
N 580 470 600 470 {lab=CKB}
N 960 340 960 360 {lab=VDD}
N 960 520 960 540 {lab=VSS}
N 1040 440 1060 440 {lab=Q3}
N 860 410 880 410 {lab=T3}
N 860 430 880 430 {lab=REF}
N 860 450 880 450 {lab=CK}
N 860 470 880 470 {lab=CKB}
N 1240 340 1240 360 {lab=VDD}
N 1240 520 1240 540 {lab=VSS}
N 1320 440 1340 440 {lab=Q4}
N 1140 410 1160 410 {lab=T4}
N 1140 430 1160 430 {lab=REF}
N 1140 450 1160 450 {lab=CK}
N 1140 470 1160 470 {lab=CKB}
N 1520 340 1520 360 {lab=VDD}
N 1520 520 1520 540 {lab=VSS}
N 1600 440 1620 440 {lab=Q5}
N 1420 410 1440 410 {lab=T5}
N 1420 430 1440 430 {lab=REF}
N 1420 450 1440 450 {lab=CK}
N 1420 470 1440 470 {lab=CKB}
N 1800 340 1800 360 {lab=VDD}
N 1800 520 1800 540 {lab=VSS}
N 1880 440 1900 440 {lab=Q6}
N 1700 410 1720 410 {lab=T6}
N 1700 430 1720 430 {lab=REF}
N 1700 450 1720 450 {lab=CK}
N 1700 470 1720 470 {lab=CKB}
N 2080 340 2080 360 {lab=VDD}
N 2080 520 2080 540 {lab=VSS}
N 2160 440 2180 440 {lab=Q7}
N 1980 410 2000 410 {lab=T7}
N 1980 430 2000 430 {lab=REF}
N 1980 450 2000 450 {lab=CK}
N 1980 470 2000 470 {lab=CKB}
N 2360 340 2360 360 {lab=VDD}
N 2360 520 2360 540 {lab=VSS}
N 2440 440 2460 440 {lab=Q8}
N 2260 410 2280 410 {lab=T8}
N 2260 430 2280 430 {lab=REF}
N 2260 450 2280 450 {lab=CK}
N 2260 470 2280 470 {lab=CKB}
N 2640 340 2640 360 {lab=VDD}
N 2640 520 2640 540 {lab=VSS}
N 2720 440 2740 440 {lab=Q9}
N 2540 410 2560 410 {lab=T9}
N 2540 430 2560 430 {lab=REF}
N 2540 450 2560 450 {lab=CK}
N 2540 470 2560 470 {lab=CKB}
N 3200 360 3200 380 {lab=VDD}
N 3200 500 3200 520 {lab=VSS}
N 3100 440 3120 440 {lab=STOP}
N 3280 430 3300 430 {lab=CK}
N 3280 450 3300 450 {lab=CKB}
C {ring_start.sym} 400 0 0 0 {name=Xs1}
C {lab_pin.sym} 300 -20 0 0 {name=l1 sig_type=std_logic lab=START}
C {lab_pin.sym} 300 20 0 0 {name=l2 sig_type=std_logic lab=N9}
C {lab_pin.sym} 500 -30 2 0 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 500 -10 2 0 {name=l4 sig_type=std_logic lab=T1}
C {lab_pin.sym} 400 -100 3 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 100 1 0 {name=l8 sig_type=std_logic lab=VSS}
C {ring_stage.sym} 680 0 0 0 {name=Xs2}
C {lab_pin.sym} 580 20 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 780 -30 2 0 {name=l11 sig_type=std_logic lab=N2}
C {lab_pin.sym} 780 -10 2 0 {name=l12 sig_type=std_logic lab=T2}
C {lab_pin.sym} 680 -100 3 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 100 1 0 {name=l16 sig_type=std_logic lab=VSS}
C {ring_stage.sym} 960 0 0 0 {name=Xs3}
C {lab_pin.sym} 860 20 0 0 {name=l18 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1060 -30 2 0 {name=l19 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1060 -10 2 0 {name=l20 sig_type=std_logic lab=T3}
C {lab_pin.sym} 960 -100 3 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 100 1 0 {name=l24 sig_type=std_logic lab=VSS}
C {ring_stage.sym} 1240 0 0 0 {name=Xs4}
C {lab_pin.sym} 1140 20 0 0 {name=l26 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1340 -30 2 0 {name=l27 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1340 -10 2 0 {name=l28 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1240 -100 3 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 100 1 0 {name=l32 sig_type=std_logic lab=VSS}
C {ring_stage.sym} 1520 0 0 0 {name=Xs5}
C {lab_pin.sym} 1420 20 0 0 {name=l34 sig_type=std_logic lab=N4}
C {lab_pin.sym} 1620 -30 2 0 {name=l35 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1620 -10 2 0 {name=l36 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1520 -100 3 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 100 1 0 {name=l40 sig_type=std_logic lab=VSS}
C {ring_stage.sym} 1800 0 0 0 {name=Xs6}
C {lab_pin.sym} 1700 20 0 0 {name=l42 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1900 -30 2 0 {name=l43 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1900 -10 2 0 {name=l44 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1800 -100 3 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 100 1 0 {name=l48 sig_type=std_logic lab=VSS}
C {ring_stage.sym} 2080 0 0 0 {name=Xs7}
C {lab_pin.sym} 1980 20 0 0 {name=l50 sig_type=std_logic lab=N6}
C {lab_pin.sym} 2180 -30 2 0 {name=l51 sig_type=std_logic lab=N7}
C {lab_pin.sym} 2180 -10 2 0 {name=l52 sig_type=std_logic lab=T7}
C {lab_pin.sym} 2080 -100 3 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 100 1 0 {name=l56 sig_type=std_logic lab=VSS}
C {ring_stage.sym} 2360 0 0 0 {name=Xs8}
C {lab_pin.sym} 2260 20 0 0 {name=l58 sig_type=std_logic lab=N7}
C {lab_pin.sym} 2460 -30 2 0 {name=l59 sig_type=std_logic lab=N8}
C {lab_pin.sym} 2460 -10 2 0 {name=l60 sig_type=std_logic lab=T8}
C {lab_pin.sym} 2360 -100 3 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 100 1 0 {name=l64 sig_type=std_logic lab=VSS}
C {ring_stage_lap.sym} 2640 0 0 0 {name=Xs9}
C {lab_pin.sym} 2540 20 0 0 {name=l66 sig_type=std_logic lab=N8}
C {lab_pin.sym} 2740 -30 2 0 {name=l67 sig_type=std_logic lab=N9}
C {lab_pin.sym} 2740 -10 2 0 {name=l68 sig_type=std_logic lab=T9}
C {lab_pin.sym} 2740 10 2 0 {name=l69 sig_type=std_logic lab=LAPB}
C {lab_pin.sym} 2740 30 2 0 {name=l70 sig_type=std_logic lab=LAP}
C {lab_pin.sym} 2640 -100 3 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 100 1 0 {name=l72 sig_type=std_logic lab=VSS}
C {ring_end.sym} 120 0 0 0 {name=Xwest}
C {lab_pin.sym} 120 -80 3 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 80 1 0 {name=l74 sig_type=std_logic lab=VSS}
C {ring_end.sym} 2920 0 0 0 {name=Xeast}
C {lab_pin.sym} 2920 -80 3 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 80 1 0 {name=l76 sig_type=std_logic lab=VSS}
C {iopin.sym} -100 -160 2 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -120 2 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -80 0 0 {name=p3 lab=START}
C {ipin.sym} -100 -40 0 0 {name=p4 lab=STOP}
C {opin.sym} -140 0 0 0 {name=p5 lab=LAP}
C {opin.sym} -140 40 0 0 {name=p6 lab=Q1}
C {opin.sym} -140 80 0 0 {name=p7 lab=Q2}
C {opin.sym} -140 120 0 0 {name=p8 lab=Q3}
C {opin.sym} -140 160 0 0 {name=p9 lab=Q4}
C {opin.sym} -140 200 0 0 {name=p10 lab=Q5}
C {opin.sym} -140 240 0 0 {name=p11 lab=Q6}
C {opin.sym} -140 280 0 0 {name=p12 lab=Q7}
C {opin.sym} -140 320 0 0 {name=p13 lab=Q8}
C {opin.sym} -140 360 0 0 {name=p14 lab=Q9}
C {ring_reference.sym} 3200 0 0 0 {name=Xreference}
C {lab_pin.sym} 3200 -60 3 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 60 1 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 0 2 0 {name=l79 sig_type=std_logic lab=REF}
C {lab_pin.sym} 3140 20 0 0 {name=l80 sig_type=std_logic lab=CKB}
T {the arbiters' reference sits east of the row, before the east dummy} 3000 -210 0 0 0.3 0.3 {}
T {arbiter k decides on tap Tk, and the layout stands it upright above its stage} 300 280 0 0 0.3 0.3 {}
T {the clock generator drives the nine arbiters and the nine taps' clock fingers} 3000 280 0 0 0.3 0.3 {}
C {lab_pin.sym} 300 -40 0 0 {name=l81 sig_type=std_logic lab=CK}
C {lab_pin.sym} 300 40 0 0 {name=l82 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 580 -40 0 0 {name=l83 sig_type=std_logic lab=CK}
C {lab_pin.sym} 580 40 0 0 {name=l84 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 860 -40 0 0 {name=l85 sig_type=std_logic lab=CK}
C {lab_pin.sym} 860 40 0 0 {name=l86 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1140 -40 0 0 {name=l87 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1140 40 0 0 {name=l88 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1420 -40 0 0 {name=l89 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1420 40 0 0 {name=l90 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1700 -40 0 0 {name=l91 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1700 40 0 0 {name=l92 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1980 -40 0 0 {name=l93 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1980 40 0 0 {name=l94 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2260 -40 0 0 {name=l95 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2260 40 0 0 {name=l96 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2540 -40 0 0 {name=l97 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2540 40 0 0 {name=l98 sig_type=std_logic lab=CKB}
C {arbiter.sym} 400 440 0 0 {name=Xa1}
C {lab_pin.sym} 400 340 3 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 540 1 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 440 2 0 {name=l101 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 300 410 0 0 {name=l102 sig_type=std_logic lab=T1}
C {lab_pin.sym} 300 430 0 0 {name=l103 sig_type=std_logic lab=REF}
C {lab_pin.sym} 300 450 0 0 {name=l104 sig_type=std_logic lab=CK}
C {lab_pin.sym} 300 470 0 0 {name=l105 sig_type=std_logic lab=CKB}
C {arbiter.sym} 680 440 0 0 {name=Xa2}
C {lab_pin.sym} 680 340 3 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 540 1 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 440 2 0 {name=l108 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 580 410 0 0 {name=l109 sig_type=std_logic lab=T2}
C {lab_pin.sym} 580 430 0 0 {name=l110 sig_type=std_logic lab=REF}
C {lab_pin.sym} 580 450 0 0 {name=l111 sig_type=std_logic lab=CK}
C {lab_pin.sym} 580 470 0 0 {name=l112 sig_type=std_logic lab=CKB}
C {arbiter.sym} 960 440 0 0 {name=Xa3}
C {lab_pin.sym} 960 340 3 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 540 1 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 440 2 0 {name=l115 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 860 410 0 0 {name=l116 sig_type=std_logic lab=T3}
C {lab_pin.sym} 860 430 0 0 {name=l117 sig_type=std_logic lab=REF}
C {lab_pin.sym} 860 450 0 0 {name=l118 sig_type=std_logic lab=CK}
C {lab_pin.sym} 860 470 0 0 {name=l119 sig_type=std_logic lab=CKB}
C {arbiter.sym} 1240 440 0 0 {name=Xa4}
C {lab_pin.sym} 1240 340 3 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 540 1 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 440 2 0 {name=l122 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 1140 410 0 0 {name=l123 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1140 430 0 0 {name=l124 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1140 450 0 0 {name=l125 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1140 470 0 0 {name=l126 sig_type=std_logic lab=CKB}
C {arbiter.sym} 1520 440 0 0 {name=Xa5}
C {lab_pin.sym} 1520 340 3 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 540 1 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 440 2 0 {name=l129 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 1420 410 0 0 {name=l130 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1420 430 0 0 {name=l131 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1420 450 0 0 {name=l132 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1420 470 0 0 {name=l133 sig_type=std_logic lab=CKB}
C {arbiter.sym} 1800 440 0 0 {name=Xa6}
C {lab_pin.sym} 1800 340 3 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 540 1 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 440 2 0 {name=l136 sig_type=std_logic lab=Q6}
C {lab_pin.sym} 1700 410 0 0 {name=l137 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1700 430 0 0 {name=l138 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1700 450 0 0 {name=l139 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1700 470 0 0 {name=l140 sig_type=std_logic lab=CKB}
C {arbiter.sym} 2080 440 0 0 {name=Xa7}
C {lab_pin.sym} 2080 340 3 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 540 1 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 440 2 0 {name=l143 sig_type=std_logic lab=Q7}
C {lab_pin.sym} 1980 410 0 0 {name=l144 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1980 430 0 0 {name=l145 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1980 450 0 0 {name=l146 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1980 470 0 0 {name=l147 sig_type=std_logic lab=CKB}
C {arbiter.sym} 2360 440 0 0 {name=Xa8}
C {lab_pin.sym} 2360 340 3 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 540 1 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 440 2 0 {name=l150 sig_type=std_logic lab=Q8}
C {lab_pin.sym} 2260 410 0 0 {name=l151 sig_type=std_logic lab=T8}
C {lab_pin.sym} 2260 430 0 0 {name=l152 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2260 450 0 0 {name=l153 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2260 470 0 0 {name=l154 sig_type=std_logic lab=CKB}
C {arbiter.sym} 2640 440 0 0 {name=Xa9}
C {lab_pin.sym} 2640 340 3 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 540 1 0 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 440 2 0 {name=l157 sig_type=std_logic lab=Q9}
C {lab_pin.sym} 2540 410 0 0 {name=l158 sig_type=std_logic lab=T9}
C {lab_pin.sym} 2540 430 0 0 {name=l159 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2540 450 0 0 {name=l160 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2540 470 0 0 {name=l161 sig_type=std_logic lab=CKB}
C {clock_generator.sym} 3200 440 0 0 {name=Xclock}
C {lab_pin.sym} 3200 360 3 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3200 520 1 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3100 440 0 0 {name=l164 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 3300 430 2 0 {name=l165 sig_type=std_logic lab=CK}
C {lab_pin.sym} 3300 450 2 0 {name=l166 sig_type=std_logic lab=CKB}

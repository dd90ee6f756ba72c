v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rising-edge arbiter on the held tap T and the held reference REFH} -100 -520 0 0 0.4 0.4 {}
T {hold of REF} -40 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
l=0.13u
w=2.9u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -330 2 0 {name=l2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 -270 2 0 {name=l3 sig_type=std_logic lab=REFH}
C {lab_pin.sym} 20 -300 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1
l=0.13u
w=0.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l5 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 270 2 0 {name=l6 sig_type=std_logic lab=REFH}
C {lab_pin.sym} 20 330 2 0 {name=l7 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 300 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {gate load on REFH} 220 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=MP2
l=0.13u
w=0.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -300 0 0 {name=l9 sig_type=std_logic lab=REFH}
C {lab_pin.sym} 280 -330 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -270 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=MN2
l=0.13u
w=0.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 300 0 0 {name=l13 sig_type=std_logic lab=REFH}
C {lab_pin.sym} 280 270 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 330 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 300 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {latch with its foot and head} 480 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -300 0 0 {name=MP3
l=0.13u
w=0.9u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 -300 0 0 {name=l17 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 640 -330 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 -270 2 0 {name=l19 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 640 -300 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -160 0 0 {name=MP4
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -160 0 0 {name=l21 sig_type=std_logic lab=REFH}
C {lab_pin.sym} 540 -190 2 0 {name=l22 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 540 -130 2 0 {name=l23 sig_type=std_logic lab=T}
C {lab_pin.sym} 540 -160 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 0 {name=MP5
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 -160 0 0 {name=l25 sig_type=std_logic lab=T}
C {lab_pin.sym} 740 -190 2 0 {name=l26 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 740 -130 2 0 {name=l27 sig_type=std_logic lab=REFH}
C {lab_pin.sym} 740 -160 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MN4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 160 0 0 {name=l29 sig_type=std_logic lab=REFH}
C {lab_pin.sym} 540 130 2 0 {name=l30 sig_type=std_logic lab=T}
C {lab_pin.sym} 540 190 2 0 {name=l31 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 540 160 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=MN5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 160 0 0 {name=l33 sig_type=std_logic lab=T}
C {lab_pin.sym} 740 130 2 0 {name=l34 sig_type=std_logic lab=REFH}
C {lab_pin.sym} 740 190 2 0 {name=l35 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 740 160 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 300 0 0 {name=MN3
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 300 0 0 {name=l37 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 270 2 0 {name=l38 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 640 330 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 300 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {enable inverters} 920 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=MP6
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -300 0 0 {name=l41 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 980 -330 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -270 2 0 {name=l43 sig_type=std_logic lab=EN}
C {lab_pin.sym} 980 -300 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=MN6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 300 0 0 {name=l45 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 980 270 2 0 {name=l46 sig_type=std_logic lab=EN}
C {lab_pin.sym} 980 330 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 300 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -300 0 0 {name=MP7
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -300 0 0 {name=l49 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1180 -330 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -270 2 0 {name=l51 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1180 -300 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 300 0 0 {name=MN7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 300 0 0 {name=l53 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1180 270 2 0 {name=l54 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1180 330 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 300 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {gating into the SR latch} 1380 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -300 0 0 {name=MP8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1400 -300 0 0 {name=l57 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1440 -330 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 -270 2 0 {name=l59 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1440 -300 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -300 0 0 {name=MP9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -300 0 0 {name=l61 sig_type=std_logic lab=T}
C {lab_pin.sym} 1640 -330 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 -270 2 0 {name=l63 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1640 -300 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 160 0 0 {name=MN8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 160 0 0 {name=l65 sig_type=std_logic lab=T}
C {lab_pin.sym} 1440 130 2 0 {name=l66 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1440 190 2 0 {name=l67 sig_type=std_logic lab=setb_stack}
C {lab_pin.sym} 1440 160 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 300 0 0 {name=MN9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 300 0 0 {name=l69 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1440 270 2 0 {name=l70 sig_type=std_logic lab=setb_stack}
C {lab_pin.sym} 1440 330 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 300 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -300 0 0 {name=MP10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1800 -300 0 0 {name=l73 sig_type=std_logic lab=REFH}
C {lab_pin.sym} 1840 -330 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -270 2 0 {name=l75 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1840 -300 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -300 0 0 {name=MP11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2000 -300 0 0 {name=l77 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2040 -330 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2040 -270 2 0 {name=l79 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2040 -300 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 160 0 0 {name=MN10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1800 160 0 0 {name=l81 sig_type=std_logic lab=REFH}
C {lab_pin.sym} 1840 130 2 0 {name=l82 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1840 190 2 0 {name=l83 sig_type=std_logic lab=rstb_stack}
C {lab_pin.sym} 1840 160 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 300 0 0 {name=MN11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1800 300 0 0 {name=l85 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1840 270 2 0 {name=l86 sig_type=std_logic lab=rstb_stack}
C {lab_pin.sym} 1840 330 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 300 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {SR latch} 2240 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -300 0 0 {name=MP12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -300 0 0 {name=l89 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 2300 -330 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2300 -270 2 0 {name=l91 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2300 -300 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -300 0 0 {name=MP13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2460 -300 0 0 {name=l93 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2500 -330 2 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 -270 2 0 {name=l95 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2500 -300 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 160 0 0 {name=MN12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 160 0 0 {name=l97 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 2300 130 2 0 {name=l98 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2300 190 2 0 {name=l99 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 2300 160 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 300 0 0 {name=MN13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 300 0 0 {name=l101 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2300 270 2 0 {name=l102 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 2300 330 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 300 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -300 0 0 {name=MP14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2660 -300 0 0 {name=l105 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2700 -330 2 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 -270 2 0 {name=l107 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2700 -300 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -300 0 0 {name=MP15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -300 0 0 {name=l109 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2900 -330 2 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2900 -270 2 0 {name=l111 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2900 -300 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 160 0 0 {name=MN14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2660 160 0 0 {name=l113 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2700 130 2 0 {name=l114 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2700 190 2 0 {name=l115 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 2700 160 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 300 0 0 {name=MN15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2660 300 0 0 {name=l117 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2700 270 2 0 {name=l118 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 2700 330 2 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 300 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {row-end dummies, as wide as the fingers beside them (REF hold and SR latch), so they change with those} -100 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MP16
l=0.13u
w=1.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 560 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 530 2 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 590 2 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 560 2 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 560 0 0 {name=MP17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 560 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 530 2 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 590 2 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 560 2 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=MN16
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 560 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 530 2 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 590 2 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 560 2 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 560 0 0 {name=MN17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 560 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 530 2 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 590 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 560 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -260 2 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -220 2 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -180 2 0 {name=p3 lab=T}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=REF}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=CK}
C {ipin.sym} -300 -60 0 0 {name=p6 lab=CKB}
C {opin.sym} -340 -20 0 0 {name=p7 lab=Q}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND2 delay stage} -40 -340 0 0 0.4 0.4 {}
T {tap inverter} 300 -340 0 0 0.3 0.3 {}
T {tap clock fingers, which hold T while STOP is high} 300 160 0 0 0.3 0.3 {}
T {copy of the LAP buffer's first stage, so T carries the load of T9} 480 -340 0 0 0.3 0.3 {}
T {dummy fingers for its second stage} 700 -340 0 0 0.3 0.3 {}
N -40 -260 20 -260 {lab=VDD}
N 20 -260 180 -260 {lab=VDD}
N 180 -260 380 -260 {lab=VDD}
N 380 -260 560 -260 {lab=VDD}
N 20 -260 20 -230 {lab=VDD}
N 180 -260 180 -230 {lab=VDD}
N 560 -260 560 -230 {lab=VDD}
N -40 80 20 80 {lab=VSS}
N 20 80 180 80 {lab=VSS}
N 180 80 380 80 {lab=VSS}
N 380 80 560 80 {lab=VSS}
N 20 50 20 80 {lab=VSS}
N 180 50 180 80 {lab=VSS}
N 560 50 560 80 {lab=VSS}
N 20 -200 50 -200 {lab=VDD}
N 180 -200 210 -200 {lab=VDD}
N 380 -200 410 -200 {lab=VDD}
N 560 -200 590 -200 {lab=VDD}
N 20 -60 50 -60 {lab=VSS}
N 20 20 50 20 {lab=VSS}
N 180 -60 210 -60 {lab=VSS}
N 180 20 210 20 {lab=VSS}
N 380 20 410 20 {lab=VSS}
N 560 20 590 20 {lab=VSS}
N -40 -200 -20 -200 {lab=VDD}
N 120 -200 140 -200 {lab=A}
N -40 -60 -20 -60 {lab=A}
N 120 -60 140 -60 {lab=A}
N -40 20 -20 20 {lab=VDD}
N 120 20 140 20 {lab=VDD}
N 20 -30 20 -10 {lab=x1}
N 180 -30 180 -10 {lab=x2}
N -40 -140 20 -140 {lab=Y}
N 20 -170 20 -140 {lab=Y}
N 180 -170 180 -140 {lab=Y}
N 20 -140 180 -140 {lab=Y}
N 20 -140 20 -90 {lab=Y}
N 180 -140 180 -90 {lab=Y}
N 180 -140 310 -140 {lab=Y}
N 310 -200 340 -200 {lab=Y}
N 310 -200 310 -140 {lab=Y}
N 310 -140 310 20 {lab=Y}
N 310 20 340 20 {lab=Y}
N 380 -170 380 -140 {lab=T}
N 380 -140 380 -10 {lab=T}
N 380 -140 440 -140 {lab=T}
N 440 -140 490 -140 {lab=T}
N 490 -200 520 -200 {lab=T}
N 490 -200 490 -140 {lab=T}
N 490 -140 490 20 {lab=T}
N 490 20 520 20 {lab=T}
C {iopin.sym} -40 -260 2 0 {name=p1 lab=VDD}
C {iopin.sym} -40 80 2 0 {name=p2 lab=VSS}
C {lab_pin.sym} -40 -200 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {ipin.sym} -40 -60 0 0 {name=p4 lab=A}
C {lab_pin.sym} -40 -140 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 -140 0 0 {name=l2 sig_type=std_logic lab=T}
C {opin.sym} 840 -260 0 0 {name=p6 lab=Y}
C {opin.sym} 840 -220 0 0 {name=p7 lab=T}
C {ipin.sym} -40 160 0 0 {name=p9 lab=CK}
C {ipin.sym} -40 200 0 0 {name=p10 lab=CKB}
C {lab_pin.sym} 380 -230 2 0 {name=l20 sig_type=std_logic lab=TP}
C {lab_pin.sym} 380 50 2 0 {name=l21 sig_type=std_logic lab=TN}
C {lab_pin.sym} 120 -200 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -60 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} -40 20 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 20 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -200 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 210 -200 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 410 -200 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 -200 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -60 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 20 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 -60 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 20 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 410 20 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 590 20 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=1.32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=MP2
l=0.13u
w=1.32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN2
l=0.13u
w=0.66u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MN1
l=0.13u
w=0.66u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -60 0 0 {name=MN3
l=0.13u
w=0.66u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 20 0 0 {name=MN4
l=0.13u
w=0.66u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 0 {name=MP3
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 20 0 0 {name=MN5
l=0.13u
w=0.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -200 0 0 {name=MP4
l=0.13u
w=0.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 20 0 0 {name=MN6
l=0.13u
w=0.3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MP6
l=0.13u
w=3.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 260 0 0 {name=l22 sig_type=std_logic lab=CK}
C {lab_pin.sym} 380 230 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 290 2 0 {name=l24 sig_type=std_logic lab=TP}
C {lab_pin.sym} 380 260 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 380 0 0 {name=MN8
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 380 0 0 {name=l26 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 380 350 2 0 {name=l27 sig_type=std_logic lab=TN}
C {lab_pin.sym} 380 410 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 380 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -170 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -10 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=MP5
l=0.13u
w=0.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 -200 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -230 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -200 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -170 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=MP7
l=0.13u
w=0.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -200 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -230 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -200 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -170 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 20 0 0 {name=MN7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 20 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -10 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 20 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 50 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 20 0 0 {name=MN9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 20 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -10 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 20 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 50 2 0 {name=l45 sig_type=std_logic lab=VSS}

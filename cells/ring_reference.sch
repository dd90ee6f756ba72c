v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the arbiters' reference: the tap inverter's ratio, self-biased, two stacks of four series fingers a side} -200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 70 0 0 {name=l2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=xn01}
C {lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 180 0 0 {name=l5 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 150 0 0 {name=l6 sig_type=std_logic lab=xn01}
C {lab_pin.sym} 20 210 0 0 {name=l7 sig_type=std_logic lab=xn02}
C {lab_pin.sym} 20 180 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 260 0 0 {name=l9 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 230 0 0 {name=l10 sig_type=std_logic lab=xn02}
C {lab_pin.sym} 20 290 0 0 {name=l11 sig_type=std_logic lab=xn03}
C {lab_pin.sym} 20 260 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MN4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 340 0 0 {name=l13 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 310 0 0 {name=l14 sig_type=std_logic lab=xn03}
C {lab_pin.sym} 20 370 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 340 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l17 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 -130 0 0 {name=l18 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 -70 0 0 {name=l19 sig_type=std_logic lab=xp01}
C {lab_pin.sym} 20 -100 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MP2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -180 0 0 {name=l21 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 -210 0 0 {name=l22 sig_type=std_logic lab=xp01}
C {lab_pin.sym} 20 -150 0 0 {name=l23 sig_type=std_logic lab=xp02}
C {lab_pin.sym} 20 -180 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MP3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -260 0 0 {name=l25 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 -290 0 0 {name=l26 sig_type=std_logic lab=xp02}
C {lab_pin.sym} 20 -230 0 0 {name=l27 sig_type=std_logic lab=xp03}
C {lab_pin.sym} 20 -260 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MP4
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -340 0 0 {name=l29 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 -370 0 0 {name=l30 sig_type=std_logic lab=xp03}
C {lab_pin.sym} 20 -310 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -340 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 100 0 0 {name=l33 sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 70 0 0 {name=l34 sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 130 0 0 {name=l35 sig_type=std_logic lab=xn11}
C {lab_pin.sym} 220 100 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MN6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 180 0 0 {name=l37 sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 150 0 0 {name=l38 sig_type=std_logic lab=xn11}
C {lab_pin.sym} 220 210 0 0 {name=l39 sig_type=std_logic lab=xn12}
C {lab_pin.sym} 220 180 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MN7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 260 0 0 {name=l41 sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 230 0 0 {name=l42 sig_type=std_logic lab=xn12}
C {lab_pin.sym} 220 290 0 0 {name=l43 sig_type=std_logic lab=xn13}
C {lab_pin.sym} 220 260 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 340 0 0 {name=MN8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 340 0 0 {name=l45 sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 310 0 0 {name=l46 sig_type=std_logic lab=xn13}
C {lab_pin.sym} 220 370 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 340 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP5
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -100 0 0 {name=l49 sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 -130 0 0 {name=l50 sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 -70 0 0 {name=l51 sig_type=std_logic lab=xp11}
C {lab_pin.sym} 220 -100 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MP6
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -180 0 0 {name=l53 sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 -210 0 0 {name=l54 sig_type=std_logic lab=xp11}
C {lab_pin.sym} 220 -150 0 0 {name=l55 sig_type=std_logic lab=xp12}
C {lab_pin.sym} 220 -180 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=MP7
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -260 0 0 {name=l57 sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 -290 0 0 {name=l58 sig_type=std_logic lab=xp12}
C {lab_pin.sym} 220 -230 0 0 {name=l59 sig_type=std_logic lab=xp13}
C {lab_pin.sym} 220 -260 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=MP8
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -340 0 0 {name=l61 sig_type=std_logic lab=REF}
C {lab_pin.sym} 220 -370 0 0 {name=l62 sig_type=std_logic lab=xp13}
C {lab_pin.sym} 220 -310 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -340 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {counter fingers on CKB, source and drain on REF: CKB's fall takes back the charge that CK's rise puts on REF} 340 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP9
l=0.13u
w=9u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -100 0 0 {name=l65 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 420 -130 0 0 {name=l66 sig_type=std_logic lab=REF}
C {lab_pin.sym} 420 -70 0 0 {name=l67 sig_type=std_logic lab=REF}
C {lab_pin.sym} 420 -100 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN9
l=0.13u
w=6u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 100 0 0 {name=l69 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 420 70 0 0 {name=l70 sig_type=std_logic lab=REF}
C {lab_pin.sym} 420 130 0 0 {name=l71 sig_type=std_logic lab=REF}
C {lab_pin.sym} 420 100 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -380 2 0 {name=p1 lab=VDD}
C {iopin.sym} -300 420 2 0 {name=p2 lab=VSS}
C {opin.sym} 600 0 0 0 {name=p3 lab=REF}
C {ipin.sym} -300 0 0 0 {name=p4 lab=CKB}

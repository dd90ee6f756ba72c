v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STOP drives only the input inverter, so the pin's edge leaves the clocks' timing to the generator; CK three inverters after STOPN, CKB two} -100 -420 0 0 0.4 0.4 {}
T {STOP inverter} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=3.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -200 0 0 {name=l1 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 20 -230 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 2 0 {name=l3 sig_type=std_logic lab=STOPN}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 20 170 2 0 {name=l6 sig_type=std_logic lab=STOPN}
C {lab_pin.sym} 20 230 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {STOPI buffer} 220 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 0 {name=MP2
l=0.13u
w=3.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 -200 0 0 {name=l9 sig_type=std_logic lab=STOPN}
C {lab_pin.sym} 280 -230 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -170 2 0 {name=l11 sig_type=std_logic lab=STOPI}
C {lab_pin.sym} 280 -200 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN2
l=0.13u
w=2.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 200 0 0 {name=l13 sig_type=std_logic lab=STOPN}
C {lab_pin.sym} 280 170 2 0 {name=l14 sig_type=std_logic lab=STOPI}
C {lab_pin.sym} 280 230 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {STOPD predriver} 480 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MP3
l=0.13u
w=2.85u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -200 0 0 {name=l17 sig_type=std_logic lab=STOPN}
C {lab_pin.sym} 540 -230 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -170 2 0 {name=l19 sig_type=std_logic lab=STOPD}
C {lab_pin.sym} 540 -200 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MN3
l=0.13u
w=2.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 200 0 0 {name=l21 sig_type=std_logic lab=STOPN}
C {lab_pin.sym} 540 170 2 0 {name=l22 sig_type=std_logic lab=STOPD}
C {lab_pin.sym} 540 230 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 200 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {STOPB inverter} 740 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=MP4
l=0.13u
w=3.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 -200 0 0 {name=l25 sig_type=std_logic lab=STOPI}
C {lab_pin.sym} 800 -230 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -170 2 0 {name=l27 sig_type=std_logic lab=STOPB}
C {lab_pin.sym} 800 -200 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MN4
l=0.13u
w=2.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 200 0 0 {name=l29 sig_type=std_logic lab=STOPI}
C {lab_pin.sym} 800 170 2 0 {name=l30 sig_type=std_logic lab=STOPB}
C {lab_pin.sym} 800 230 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 200 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {CK driver} 1000 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=MP5
l=0.13u
w=12.8u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -200 0 0 {name=l33 sig_type=std_logic lab=STOPB}
C {lab_pin.sym} 1060 -230 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -170 2 0 {name=l35 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1060 -200 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MN5
l=0.13u
w=6.4u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 200 0 0 {name=l37 sig_type=std_logic lab=STOPB}
C {lab_pin.sym} 1060 170 2 0 {name=l38 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1060 230 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {CKB driver} 1260 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MP6
l=0.13u
w=6u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -200 0 0 {name=l41 sig_type=std_logic lab=STOPD}
C {lab_pin.sym} 1320 -230 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -170 2 0 {name=l43 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1320 -200 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MN6
l=0.13u
w=8.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 200 0 0 {name=l45 sig_type=std_logic lab=STOPD}
C {lab_pin.sym} 1320 170 2 0 {name=l46 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1320 230 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {row-end dummies, as wide as the fingers beside them (input stage and CKB driver), so they change with those} -100 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MP7
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 460 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 490 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 460 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 460 0 0 {name=MP8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 460 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 430 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 490 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 460 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=MN7
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 460 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 430 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 490 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 460 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 460 0 0 {name=MN8
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 460 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 430 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 490 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 460 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -160 2 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -120 2 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=STOP}
C {opin.sym} -340 -40 0 0 {name=p4 lab=CK}
C {opin.sym} -340 0 0 0 {name=p5 lab=CKB}

* ring, extracted by Magic
.subckt ring VDD VSS START N1 N2 N3
X0 N1__label1xt0 N3__label3xt0 VDD__label0xt0 VDD sg13_lv_pmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u
+ w=0.74u l=0.13u pre_layout=0
X1 N2__label2xt0 N1__label1xt1 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X2 N3 N2__label2xt1 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X3 N10 N3 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
Rw0 N1 N1__label1xt0 15.0005
Rw1 N1 N1__label1xt1 10.1138
Rw2 N2 N2__label2xt0 15.6866
Rw3 N2__label2xt0 N2__label2xt1 702.404
Rw4 N10 N10__label4xt0 12.5
Cw0 N1__label1xt0 VSS 1.2e-15
Cw1 N1__label1xt1 VDD__label0xt0 5.01e-16
Cw2 N1 N2__label2xt0 3e-16
Cw3 N2__label2xt1 VSS 9.99e-16
Cw4 N2 VDD 7e-16
Cw5 N3 VSS 1e-15
Cw6 N10__label4xt0 VSS 5e-15
.ends ring

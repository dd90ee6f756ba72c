* no parasitics, extracted by Magic
.subckt bare VDD VSS N1 N2
X0 N2 N1 VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X1 N2 N1 VDD VDD sg13_lv_pmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
.ends bare

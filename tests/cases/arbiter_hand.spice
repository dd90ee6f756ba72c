* arbiter, written by epitile from its placement

.subckt arbiter VDD VSS T REF CK CKB Q
XND1 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN2 REFH CKB REF VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XN3 VSS REFH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XN4 FOOT EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XN5 T REFH FOOT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN6 REFH T FOOT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN7 EN CKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN8 ENB EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN9 x1 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN10 x1 T SETB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN11 x2 REFH RSTB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN12 x2 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN13 x3 QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN14 x3 SETB Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN15 x4 RSTB QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN16 x4 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XND17 VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPD1 VDD VDD VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XP2 REFH CK REF VDD sg13_lv_pmos w=1.8u l=0.13u ng=2
XP3 VDD REFH VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=2
XP4 HEAD ENB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2
XP5 T REFH HEAD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP6 REFH T HEAD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XP7 EN CKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XP8 ENB EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XP9 SETB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP10 SETB T VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP11 RSTB REFH VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP12 RSTB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP13 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP14 Q SETB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP15 QB RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP16 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPD17 VDD VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends arbiter

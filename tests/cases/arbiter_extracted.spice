* arbiter, extracted by Magic
.subckt arbiter VDD VSS T REF CK CKB Q
X0 x2 refh rstb VSS sg13_lv_nmos ad=33f pd=0.59u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X1 Q qb VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0
X2 T refh foot VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.1125p ps=1.01u w=0.6u l=0.13u pre_layout=0
X3 head T refh VDD sg13_lv_pmos ad=92.25f pd=0.86u as=0.153p ps=1.58u w=0.45u l=0.13u pre_layout=0
X4 VDD setb Q VDD sg13_lv_pmos ad=0.1335p pd=1.19u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 refh CKB REF VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X6 VDD VDD VDD VDD sg13_lv_pmos ad=0.5365p pd=3.64u as=8.7894p ps=72.17999u w=1.45u l=0.13u pre_layout=0
X7 VSS en x2 VSS sg13_lv_nmos ad=56.25f pd=0.71u as=33f ps=0.59u w=0.15u l=0.13u pre_layout=0
X8 x3 qb VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0
X9 VDD enb head VDD sg13_lv_pmos ad=0.21975p pd=1.61u as=92.25f ps=0.86u w=0.45u l=0.13u pre_layout=0
X10 qb rstb VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=0.1335p ps=1.19u w=0.3u l=0.13u pre_layout=0
X11 Q setb x3 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X12 VDD Q qb VDD sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X13 en CKB VDD VDD sg13_lv_pmos ad=0.408p pd=3.08u as=0.21975p ps=1.61u w=1.2u l=0.13u pre_layout=0
X14 foot T refh VSS sg13_lv_nmos ad=0.1125p pd=1.01u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X15 VSS en foot VSS sg13_lv_nmos ad=0.1125p pd=1.01u as=0.1125p ps=1.01u w=0.3u l=0.13u pre_layout=0
X16 x4 rstb qb VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X17 VDD VDD VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.13u pre_layout=0
X18 VSS VSS VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=6.3925p ps=46.8u w=0.15u l=0.13u pre_layout=0
X19 VSS Q x4 VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X20 REF CK refh VDD sg13_lv_pmos ad=0.493p pd=3.58u as=0.319p ps=1.89u w=1.45u l=0.13u pre_layout=0
X21 VDD en enb VDD sg13_lv_pmos ad=0.20925p pd=1.61u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
X22 VSS VSS VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=0.13u pre_layout=0
X23 en CKB VSS VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.1125p ps=1.01u w=0.6u l=0.13u pre_layout=0
X24 setb en VDD VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.20925p ps=1.61u w=0.15u l=0.13u pre_layout=0
X25 VDD refh VDD VDD sg13_lv_pmos ad=0.1054p pd=1.34u as=0 ps=0 w=0.22u l=0.13u pre_layout=0
X26 REF CKB refh VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X27 VSS en enb VSS sg13_lv_nmos ad=0.10725p pd=1.01u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X28 VDD T setb VDD sg13_lv_pmos ad=93.74999f pd=1.25u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X29 x1 en VSS VSS sg13_lv_nmos ad=33f pd=0.59u as=0.10725p ps=1.01u w=0.15u l=0.13u pre_layout=0
X30 VDD refh VDD VDD sg13_lv_pmos ad=60.39999f pd=0.74u as=0 ps=0 w=0.22u l=0.13u pre_layout=0
X31 VSS refh VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0 ps=0 w=0.15u l=0.13u pre_layout=0
X32 head enb VDD VDD sg13_lv_pmos ad=92.25f pd=0.86u as=84.2f ps=0.86u w=0.45u l=0.13u pre_layout=0
X33 rstb refh VDD VDD sg13_lv_pmos ad=55.5f pd=0.74u as=93.74999f ps=1.25u w=0.15u l=0.13u pre_layout=0
X34 setb T x1 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=33f ps=0.59u w=0.15u l=0.13u pre_layout=0
X35 T refh head VDD sg13_lv_pmos ad=0.153p pd=1.58u as=92.25f ps=0.86u w=0.45u l=0.13u pre_layout=0
X36 VSS refh VSS VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0 ps=0 w=0.15u l=0.13u pre_layout=0
X37 foot en VSS VSS sg13_lv_nmos ad=0.1125p pd=1.01u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0
X38 refh CK REF VDD sg13_lv_pmos ad=0.319p pd=1.89u as=0.493p ps=3.58u w=1.45u l=0.13u pre_layout=0
X39 VDD en rstb VDD sg13_lv_pmos ad=56.25f pd=0.71u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
Cw0 CK CKB 4.05e-17
Cw1 CK REF 2.3571e-16
Cw2 CK VDD 1.234e-16
Cw3 CK VSS 3.0211e-16
Cw4 CK foot 4.09e-18
Cw5 CK refh 1.2766e-16
Cw6 CKB REF 2.5607e-16
Cw7 CKB T 7.608e-17
Cw8 CKB VDD 6.236e-17
Cw9 CKB VSS 6.6783e-16
Cw10 CKB en 5.9286e-16
Cw11 CKB enb 6.384e-17
Cw12 CKB foot 1.0203e-16
Cw13 CKB head 2.43e-18
Cw14 CKB refh 1.7584e-16
Cw15 CKB setb 3.15e-18
Cw16 Q VDD 2.2423e-16
Cw17 Q VSS 4.1299e-16
Cw18 Q en 7.74e-18
Cw19 Q enb 2.12e-18
Cw20 Q qb 4.1138e-16
Cw21 Q refh 1.57e-18
Cw22 Q rstb 6.1911e-16
Cw23 Q setb 3.519e-17
Cw24 Q x3 4.51e-18
Cw25 REF T 8.57e-18
Cw26 REF VDD 3.6302e-16
Cw27 REF VSS 4.5816e-16
Cw28 REF en 8.44e-18
Cw29 REF enb 2.87e-18
Cw30 REF foot 3.201e-17
Cw31 REF head 3.379e-17
Cw32 REF refh 1.41899e-15
Cw33 T VDD 2.892e-16
Cw34 T VSS 4.4353e-16
Cw35 T en 2.1706e-16
Cw36 T enb 1.3542e-16
Cw37 T foot 3.2695e-16
Cw38 T head 3.5247e-16
Cw39 T refh 1.55258e-15
Cw40 T rstb 5.93e-18
Cw41 T setb 7.432e-17
Cw42 VDD VSS 6.1877e-16
Cw43 VDD en 2.887e-16
Cw44 VDD enb 2.4448e-16
Cw45 VDD head 1.5901e-16
Cw46 VDD qb 1.7022e-16
Cw47 VDD refh 3.6143e-16
Cw48 VDD rstb 1.615e-16
Cw49 VDD setb 1.5237e-16
Cw50 VSS en 9.4281e-16
Cw51 VSS enb 3.4575e-16
Cw52 VSS foot 2.2732e-16
Cw53 VSS head 6.294e-17
Cw54 VSS qb 4.2536e-16
Cw55 VSS refh 1.00946e-15
Cw56 VSS rstb 3.5294e-16
Cw57 VSS setb 4.601e-16
Cw58 VSS x1 2.4e-18
Cw59 VSS x2 2.4e-18
Cw60 VSS x3 4.65e-18
Cw61 VSS x4 4.65e-18
Cw62 en enb 9.6272e-16
Cw63 en foot 4.1665e-16
Cw64 en head 7.918e-17
Cw65 en qb 1.1573e-16
Cw66 en refh 2.6515e-16
Cw67 en rstb 2.3318e-16
Cw68 en setb 4.133e-16
Cw69 enb foot 3.0871e-16
Cw70 enb head 3.3201e-16
Cw71 enb refh 2.6003e-16
Cw72 enb setb 1.6304e-16
Cw73 foot head 3.346e-17
Cw74 foot refh 3.3216e-16
Cw75 foot rstb 1.77e-18
Cw76 head refh 6.6293e-16
Cw77 qb rstb 3.4176e-16
Cw78 qb setb 2.5668e-16
Cw79 qb x4 6.65e-18
Cw80 refh rstb 4.766e-17
Cw81 refh setb 3.062e-17
Cw82 rstb setb 3.8452e-16
Cw83 rstb x2 2.41e-18
Cw84 setb x1 4.14e-18
Cw85 setb x2 2e-18
Cw86 setb x3 3.27e-18
.ends arbiter

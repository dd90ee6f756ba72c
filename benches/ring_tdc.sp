ring_tdc stage delays, lap match and supply current

VDD vdd 0 {vdd}
VSS vss 0 0
VSTART start 0 PWL(0 0 30p {vdd})
XDUT vdd vss start stop lap q1 q2 q3 q4 q5 q6 q7 q8 q9 ring_tdc
VSTOP stop 0 0
CLAP lap 0 2f

* the static state with START and STOP low, as a guess for the operating point. Found from nothing, it
* left some arbiters' SR latches at their metastable point in 83 of 215 ring runs (clean-clone run of
* commit d0b4865), which then resolved during the run, and took 100 to 430 Newton iterations where the
* guess takes 20 to 90. Every latch starts with Q low. The values are plain numbers, because ngspice 45
* stops on an expression for a node that the netlist lacks, as in a layout that LVS did not match
.nodeset v(xdut.n1)=1.2 v(xdut.n2)=0 v(xdut.n3)=1.2 v(xdut.n4)=0 v(xdut.n5)=1.2 v(xdut.n6)=0 v(xdut.n7)=1.2 v(xdut.n8)=0 v(xdut.n9)=1.2
+ v(xdut.t1)=0 v(xdut.t2)=1.2 v(xdut.t3)=0 v(xdut.t4)=1.2 v(xdut.t5)=0 v(xdut.t6)=1.2 v(xdut.t7)=0 v(xdut.t8)=1.2 v(xdut.t9)=0
+ v(xdut.ref)=0.6 v(xdut.ck)=0 v(xdut.ckb)=1.2
+ v(q1)=0 v(xdut.xa1_xcore_qb)=1.2 v(xdut.xa1_xcore_en)=0 v(xdut.xa1_xcore_enb)=1.2 v(xdut.xa1_xcore_refh)=0.6 v(xdut.xa1_xcore_setb)=1.2 v(xdut.xa1_xcore_rstb)=1.2
+ v(q2)=0 v(xdut.xa2_xcore_qb)=1.2 v(xdut.xa2_xcore_en)=0 v(xdut.xa2_xcore_enb)=1.2 v(xdut.xa2_xcore_refh)=0.6 v(xdut.xa2_xcore_setb)=1.2 v(xdut.xa2_xcore_rstb)=1.2
+ v(q3)=0 v(xdut.xa3_xcore_qb)=1.2 v(xdut.xa3_xcore_en)=0 v(xdut.xa3_xcore_enb)=1.2 v(xdut.xa3_xcore_refh)=0.6 v(xdut.xa3_xcore_setb)=1.2 v(xdut.xa3_xcore_rstb)=1.2
+ v(q4)=0 v(xdut.xa4_xcore_qb)=1.2 v(xdut.xa4_xcore_en)=0 v(xdut.xa4_xcore_enb)=1.2 v(xdut.xa4_xcore_refh)=0.6 v(xdut.xa4_xcore_setb)=1.2 v(xdut.xa4_xcore_rstb)=1.2
+ v(q5)=0 v(xdut.xa5_xcore_qb)=1.2 v(xdut.xa5_xcore_en)=0 v(xdut.xa5_xcore_enb)=1.2 v(xdut.xa5_xcore_refh)=0.6 v(xdut.xa5_xcore_setb)=1.2 v(xdut.xa5_xcore_rstb)=1.2
+ v(q6)=0 v(xdut.xa6_xcore_qb)=1.2 v(xdut.xa6_xcore_en)=0 v(xdut.xa6_xcore_enb)=1.2 v(xdut.xa6_xcore_refh)=0.6 v(xdut.xa6_xcore_setb)=1.2 v(xdut.xa6_xcore_rstb)=1.2
+ v(q7)=0 v(xdut.xa7_xcore_qb)=1.2 v(xdut.xa7_xcore_en)=0 v(xdut.xa7_xcore_enb)=1.2 v(xdut.xa7_xcore_refh)=0.6 v(xdut.xa7_xcore_setb)=1.2 v(xdut.xa7_xcore_rstb)=1.2
+ v(q8)=0 v(xdut.xa8_xcore_qb)=1.2 v(xdut.xa8_xcore_en)=0 v(xdut.xa8_xcore_enb)=1.2 v(xdut.xa8_xcore_refh)=0.6 v(xdut.xa8_xcore_setb)=1.2 v(xdut.xa8_xcore_rstb)=1.2
+ v(q9)=0 v(xdut.xa9_xcore_qb)=1.2 v(xdut.xa9_xcore_en)=0 v(xdut.xa9_xcore_enb)=1.2 v(xdut.xa9_xcore_refh)=0.6 v(xdut.xa9_xcore_setb)=1.2 v(xdut.xa9_xcore_rstb)=1.2

* supply charge in pC, with the source off at the operating point, where the node would otherwise sit at
* the leakage current times 1 Tohm
BCHARGE 0 charge I=time > 0 ? -i(vdd) : 0
CCHARGE charge 0 1p
RCHARGE charge 0 1e12

* 50% crossings after START
.meas tran n9_cross1 when v(xdut.n9)={vdd/2} cross=1
.meas tran n9_cross2 when v(xdut.n9)={vdd/2} cross=2
.meas tran n9_cross3 when v(xdut.n9)={vdd/2} cross=3
.meas tran n9_cross4 when v(xdut.n9)={vdd/2} cross=4
.meas tran n9_cross5 when v(xdut.n9)={vdd/2} cross=5
.meas tran n9_cross6 when v(xdut.n9)={vdd/2} cross=6
.meas tran n9_cross7 when v(xdut.n9)={vdd/2} cross=7
.meas tran n9_cross8 when v(xdut.n9)={vdd/2} cross=8
.meas tran n9_cross9 when v(xdut.n9)={vdd/2} cross=9
.meas tran n9_cross10 when v(xdut.n9)={vdd/2} cross=10
.meas tran n1_cross3 when v(xdut.n1)={vdd/2} cross=3
.meas tran n1_cross4 when v(xdut.n1)={vdd/2} cross=4
.meas tran n2_cross3 when v(xdut.n2)={vdd/2} cross=3
.meas tran n2_cross4 when v(xdut.n2)={vdd/2} cross=4
.meas tran n3_cross3 when v(xdut.n3)={vdd/2} cross=3
.meas tran n3_cross4 when v(xdut.n3)={vdd/2} cross=4
.meas tran n4_cross3 when v(xdut.n4)={vdd/2} cross=3
.meas tran n4_cross4 when v(xdut.n4)={vdd/2} cross=4
.meas tran n5_cross3 when v(xdut.n5)={vdd/2} cross=3
.meas tran n5_cross4 when v(xdut.n5)={vdd/2} cross=4
.meas tran n6_cross3 when v(xdut.n6)={vdd/2} cross=3
.meas tran n6_cross4 when v(xdut.n6)={vdd/2} cross=4
.meas tran n7_cross3 when v(xdut.n7)={vdd/2} cross=3
.meas tran n7_cross4 when v(xdut.n7)={vdd/2} cross=4
.meas tran n8_cross3 when v(xdut.n8)={vdd/2} cross=3
.meas tran n8_cross4 when v(xdut.n8)={vdd/2} cross=4

* every stage in lap 2 and lap 3, so each output is seen falling and rising
.meas tran stage_ps param={(n1_cross3-n9_cross2)*1e12}
.meas tran stage_ps param={(n2_cross3-n1_cross3)*1e12}
.meas tran stage_ps param={(n3_cross3-n2_cross3)*1e12}
.meas tran stage_ps param={(n4_cross3-n3_cross3)*1e12}
.meas tran stage_ps param={(n5_cross3-n4_cross3)*1e12}
.meas tran stage_ps param={(n6_cross3-n5_cross3)*1e12}
.meas tran stage_ps param={(n7_cross3-n6_cross3)*1e12}
.meas tran stage_ps param={(n8_cross3-n7_cross3)*1e12}
.meas tran stage_ps param={(n9_cross3-n8_cross3)*1e12}
.meas tran stage_ps param={(n1_cross4-n9_cross3)*1e12}
.meas tran stage_ps param={(n2_cross4-n1_cross4)*1e12}
.meas tran stage_ps param={(n3_cross4-n2_cross4)*1e12}
.meas tran stage_ps param={(n4_cross4-n3_cross4)*1e12}
.meas tran stage_ps param={(n5_cross4-n4_cross4)*1e12}
.meas tran stage_ps param={(n6_cross4-n5_cross4)*1e12}
.meas tran stage_ps param={(n7_cross4-n6_cross4)*1e12}
.meas tran stage_ps param={(n8_cross4-n7_cross4)*1e12}
.meas tran stage_ps param={(n9_cross4-n8_cross4)*1e12}

* lap 1 against lap 8
.meas tran lap1_ps param={(n9_cross2-n9_cross1)*1e12}
.meas tran lap8_ps param={(n9_cross9-n9_cross8)*1e12}
.meas tran lap_match_pct param={100*abs(lap1_ps-lap8_ps)/lap8_ps}

* mean supply current over laps 2 to 9
.meas tran charge_start find v(charge) when v(xdut.n9)={vdd/2} cross=2
.meas tran charge_end find v(charge) when v(xdut.n9)={vdd/2} cross=10
.meas tran supply_ua param={1e-12*(charge_end-charge_start)/(n9_cross10-n9_cross2)*1e6}

* ten laps after START even at the 80 ps stage limit
.tran 10p 7.3n 0 10p

.control
set num_threads=1
.endc
.end

ring_tdc oscillation in the first 20 ns after START

* a gate left floating by an open via is held near ground by the shunts, at a cost of at most
* 1.2 nA on each node against hundreds of uA through the running ring
.option rshunt=1e9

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
* stops on an expression for a node that the netlist lacks, as in a layout that LVS did not match. With
* the shunts in, gmin stepping also failed at the ss corners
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

* no measures, so that a stopped ring still completes the run and reaches the post script. A ring whose
* N9 has not once fallen to mid-rail 5 ns after START, ten laps at the 80 ps stage limit, has stopped, so
* the run ends there and the post script counts its laps on what was run
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when time gt 5n
tran 10p 20.2n 0 10p
let half = v(vdd)[0] / 2
if vecmin(v(xdut.n9)) lt half
  delete all
  resume
end
wrdata osc_n9.txt v(vdd) v(start) v(xdut.n9)
.endc
.end

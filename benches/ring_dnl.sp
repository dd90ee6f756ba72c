ring_tdc interpolation DNL in laps 2 and 3, at the arbiters' reference

VDD vdd 0 {vdd}
VSS vss 0 0
VSTART start 0 PWL(0 0 30p {vdd})
VSTOP stop 0 0
XDUT vdd vss start stop lap q1 q2 q3 q4 q5 q6 q7 q8 q9 ring_tdc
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

.control
set num_threads=1

* three laps after START even at the 80 ps stage limit, but ended soon after t1's fourth crossing, the
* last one measured. A breakpoint pauses the run at each crossing of t1 and the loop resumes it until the
* fourth, then once more until 20 ps later, for the direction read below. A pause leaves the time points
* as they are. t1 starts low while START is low, so its odd crossings rise and its even ones fall. A ring
* that stops runs on to 2.3 ns, and its measures fail.
let edge = 1
stop when xdut.t1 gt xdut.ref
tran 10p 2.3n 0 10p
while edge lt 4 and time[length(time) - 1] lt 2.299n
  let edge = edge + 1
  delete all
  if edge eq 3
    stop when xdut.t1 gt xdut.ref
  else
    stop when xdut.t1 lt xdut.ref
  end
  resume
end
delete all
if time[length(time) - 1] lt 2.299n
  let last = time[length(time) - 1] + 20e-12
  stop when time gt $&last
  resume
  delete all
end

* each tap crosses the reference once a lap, the first time in lap 1, and its direction alternates
* from lap to lap, so laps 2 and 3 together see every stage's rising and falling delay; the post script
* moves each crossing by its arbiter's offset and skew and takes the bins
meas tran t1_lap2 when v(xdut.t1)=v(xdut.ref) cross=2
meas tran t2_lap2 when v(xdut.t2)=v(xdut.ref) cross=2
meas tran t3_lap2 when v(xdut.t3)=v(xdut.ref) cross=2
meas tran t4_lap2 when v(xdut.t4)=v(xdut.ref) cross=2
meas tran t5_lap2 when v(xdut.t5)=v(xdut.ref) cross=2
meas tran t6_lap2 when v(xdut.t6)=v(xdut.ref) cross=2
meas tran t7_lap2 when v(xdut.t7)=v(xdut.ref) cross=2
meas tran t8_lap2 when v(xdut.t8)=v(xdut.ref) cross=2
meas tran t9_lap2 when v(xdut.t9)=v(xdut.ref) cross=2
meas tran t1_lap3 when v(xdut.t1)=v(xdut.ref) cross=3
meas tran t2_lap3 when v(xdut.t2)=v(xdut.ref) cross=3
meas tran t3_lap3 when v(xdut.t3)=v(xdut.ref) cross=3
meas tran t4_lap3 when v(xdut.t4)=v(xdut.ref) cross=3
meas tran t5_lap3 when v(xdut.t5)=v(xdut.ref) cross=3
meas tran t6_lap3 when v(xdut.t6)=v(xdut.ref) cross=3
meas tran t7_lap3 when v(xdut.t7)=v(xdut.ref) cross=3
meas tran t8_lap3 when v(xdut.t8)=v(xdut.ref) cross=3
meas tran t9_lap3 when v(xdut.t9)=v(xdut.ref) cross=3
meas tran t1_lap4 when v(xdut.t1)=v(xdut.ref) cross=4

* which way each tap crossed: its distance from REF 10 ps later
let gap1 = v(xdut.t1) - v(xdut.ref)
let gap2 = v(xdut.t2) - v(xdut.ref)
let gap3 = v(xdut.t3) - v(xdut.ref)
let gap4 = v(xdut.t4) - v(xdut.ref)
let gap5 = v(xdut.t5) - v(xdut.ref)
let gap6 = v(xdut.t6) - v(xdut.ref)
let gap7 = v(xdut.t7) - v(xdut.ref)
let gap8 = v(xdut.t8) - v(xdut.ref)
let gap9 = v(xdut.t9) - v(xdut.ref)
let after = t1_lap2 + 10e-12
meas tran gap1_lap2 find gap1 at=$&after
let after = t2_lap2 + 10e-12
meas tran gap2_lap2 find gap2 at=$&after
let after = t3_lap2 + 10e-12
meas tran gap3_lap2 find gap3 at=$&after
let after = t4_lap2 + 10e-12
meas tran gap4_lap2 find gap4 at=$&after
let after = t5_lap2 + 10e-12
meas tran gap5_lap2 find gap5 at=$&after
let after = t6_lap2 + 10e-12
meas tran gap6_lap2 find gap6 at=$&after
let after = t7_lap2 + 10e-12
meas tran gap7_lap2 find gap7 at=$&after
let after = t8_lap2 + 10e-12
meas tran gap8_lap2 find gap8 at=$&after
let after = t9_lap2 + 10e-12
meas tran gap9_lap2 find gap9 at=$&after
let after = t1_lap3 + 10e-12
meas tran gap1_lap3 find gap1 at=$&after
let after = t2_lap3 + 10e-12
meas tran gap2_lap3 find gap2 at=$&after
let after = t3_lap3 + 10e-12
meas tran gap3_lap3 find gap3 at=$&after
let after = t4_lap3 + 10e-12
meas tran gap4_lap3 find gap4 at=$&after
let after = t5_lap3 + 10e-12
meas tran gap5_lap3 find gap5 at=$&after
let after = t6_lap3 + 10e-12
meas tran gap6_lap3 find gap6 at=$&after
let after = t7_lap3 + 10e-12
meas tran gap7_lap3 find gap7 at=$&after
let after = t8_lap3 + 10e-12
meas tran gap8_lap3 find gap8 at=$&after
let after = t9_lap3 + 10e-12
meas tran gap9_lap3 find gap9 at=$&after
let after = t1_lap4 + 10e-12
meas tran gap1_lap4 find gap1 at=$&after
.endc
.end

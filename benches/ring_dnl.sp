ring_tdc interpolation DNL in laps 2 and 3, at the arbiters' reference

VDD vdd 0 {vdd}
VSS vss 0 0
VSTART start 0 PWL(0 0 30p {vdd})
XDUT vdd vss start stop lap q1 q2 q3 q4 q5 q6 q7 q8 q9 ring_tdc
VSTOP stop 0 0
CLAP lap 0 2f

.control
set num_threads=1

* three laps after START even at the 80 ps stage limit
tran 10p 2.3n 0 10p

* each tap crosses the reference once a lap, the first time in lap 1, and its direction alternates
* from lap to lap, so laps 2 and 3 together see every stage's rising and falling delay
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

* bin k runs from tap k to tap k+1, and bin 9 to tap 1 of the next lap
let lsb2 = (t1_lap3 - t1_lap2) / 9
let dnl1_lap2 = (t2_lap2 - t1_lap2) / lsb2 - 1
let dnl2_lap2 = (t3_lap2 - t2_lap2) / lsb2 - 1
let dnl3_lap2 = (t4_lap2 - t3_lap2) / lsb2 - 1
let dnl4_lap2 = (t5_lap2 - t4_lap2) / lsb2 - 1
let dnl5_lap2 = (t6_lap2 - t5_lap2) / lsb2 - 1
let dnl6_lap2 = (t7_lap2 - t6_lap2) / lsb2 - 1
let dnl7_lap2 = (t8_lap2 - t7_lap2) / lsb2 - 1
let dnl8_lap2 = (t9_lap2 - t8_lap2) / lsb2 - 1
let dnl9_lap2 = (t1_lap3 - t9_lap2) / lsb2 - 1
let lsb3 = (t1_lap4 - t1_lap3) / 9
let dnl1_lap3 = (t2_lap3 - t1_lap3) / lsb3 - 1
let dnl2_lap3 = (t3_lap3 - t2_lap3) / lsb3 - 1
let dnl3_lap3 = (t4_lap3 - t3_lap3) / lsb3 - 1
let dnl4_lap3 = (t5_lap3 - t4_lap3) / lsb3 - 1
let dnl5_lap3 = (t6_lap3 - t5_lap3) / lsb3 - 1
let dnl6_lap3 = (t7_lap3 - t6_lap3) / lsb3 - 1
let dnl7_lap3 = (t8_lap3 - t7_lap3) / lsb3 - 1
let dnl8_lap3 = (t9_lap3 - t8_lap3) / lsb3 - 1
let dnl9_lap3 = (t1_lap4 - t9_lap3) / lsb3 - 1

* the largest of the eighteen, without the arbiters' offsets, which are not in this transient
let delay_dnl_lsb = abs(dnl1_lap2)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl2_lap2) - delay_dnl_lsb) * (abs(dnl2_lap2) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl3_lap2) - delay_dnl_lsb) * (abs(dnl3_lap2) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl4_lap2) - delay_dnl_lsb) * (abs(dnl4_lap2) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl5_lap2) - delay_dnl_lsb) * (abs(dnl5_lap2) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl6_lap2) - delay_dnl_lsb) * (abs(dnl6_lap2) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl7_lap2) - delay_dnl_lsb) * (abs(dnl7_lap2) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl8_lap2) - delay_dnl_lsb) * (abs(dnl8_lap2) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl9_lap2) - delay_dnl_lsb) * (abs(dnl9_lap2) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl1_lap3) - delay_dnl_lsb) * (abs(dnl1_lap3) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl2_lap3) - delay_dnl_lsb) * (abs(dnl2_lap3) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl3_lap3) - delay_dnl_lsb) * (abs(dnl3_lap3) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl4_lap3) - delay_dnl_lsb) * (abs(dnl4_lap3) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl5_lap3) - delay_dnl_lsb) * (abs(dnl5_lap3) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl6_lap3) - delay_dnl_lsb) * (abs(dnl6_lap3) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl7_lap3) - delay_dnl_lsb) * (abs(dnl7_lap3) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl8_lap3) - delay_dnl_lsb) * (abs(dnl8_lap3) gt delay_dnl_lsb)
let delay_dnl_lsb = delay_dnl_lsb + (abs(dnl9_lap3) - delay_dnl_lsb) * (abs(dnl9_lap3) gt delay_dnl_lsb)
let lsb_ps = lsb3 * 1e12
print dnl1_lap2 dnl2_lap2 dnl3_lap2 dnl4_lap2 dnl5_lap2 dnl6_lap2 dnl7_lap2 dnl8_lap2 dnl9_lap2
print dnl1_lap3 dnl2_lap3 dnl3_lap3 dnl4_lap3 dnl5_lap3 dnl6_lap3 dnl7_lap3 dnl8_lap3 dnl9_lap3
print lsb_ps delay_dnl_lsb
.endc
.end

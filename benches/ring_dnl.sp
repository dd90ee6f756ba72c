ring_tdc interpolation DNL in lap 3, at the arbiters' reference

VDD vdd 0 {vdd}
VSS vss 0 0
VSTART start 0 PWL(0 0 200p 0 230p {vdd})
XDUT vdd vss start lap ring_tdc
CLAP lap 0 2f

.control
set num_threads=1

* three laps after START even at the 80 ps stage limit
tran 10p 2.5n 0 10p

* each tap crosses the reference once a lap, the first time in lap 1
meas tran t1_in when v(xdut.t1)=v(xdut.ref) cross=3
meas tran t2_in when v(xdut.t2)=v(xdut.ref) cross=3
meas tran t3_in when v(xdut.t3)=v(xdut.ref) cross=3
meas tran t4_in when v(xdut.t4)=v(xdut.ref) cross=3
meas tran t5_in when v(xdut.t5)=v(xdut.ref) cross=3
meas tran t6_in when v(xdut.t6)=v(xdut.ref) cross=3
meas tran t7_in when v(xdut.t7)=v(xdut.ref) cross=3
meas tran t8_in when v(xdut.t8)=v(xdut.ref) cross=3
meas tran t9_in when v(xdut.t9)=v(xdut.ref) cross=3
meas tran t1_next when v(xdut.t1)=v(xdut.ref) cross=4

* bin k runs from tap k to tap k+1, and bin 9 to tap 1 of the next lap
let lsb = (t1_next - t1_in) / 9
let dnl1 = (t2_in - t1_in) / lsb - 1
let dnl2 = (t3_in - t2_in) / lsb - 1
let dnl3 = (t4_in - t3_in) / lsb - 1
let dnl4 = (t5_in - t4_in) / lsb - 1
let dnl5 = (t6_in - t5_in) / lsb - 1
let dnl6 = (t7_in - t6_in) / lsb - 1
let dnl7 = (t8_in - t7_in) / lsb - 1
let dnl8 = (t9_in - t8_in) / lsb - 1
let dnl9 = (t1_next - t9_in) / lsb - 1
let dnl_lsb = abs(dnl1)
let dnl_lsb = dnl_lsb + (abs(dnl2) - dnl_lsb) * (abs(dnl2) gt dnl_lsb)
let dnl_lsb = dnl_lsb + (abs(dnl3) - dnl_lsb) * (abs(dnl3) gt dnl_lsb)
let dnl_lsb = dnl_lsb + (abs(dnl4) - dnl_lsb) * (abs(dnl4) gt dnl_lsb)
let dnl_lsb = dnl_lsb + (abs(dnl5) - dnl_lsb) * (abs(dnl5) gt dnl_lsb)
let dnl_lsb = dnl_lsb + (abs(dnl6) - dnl_lsb) * (abs(dnl6) gt dnl_lsb)
let dnl_lsb = dnl_lsb + (abs(dnl7) - dnl_lsb) * (abs(dnl7) gt dnl_lsb)
let dnl_lsb = dnl_lsb + (abs(dnl8) - dnl_lsb) * (abs(dnl8) gt dnl_lsb)
let dnl_lsb = dnl_lsb + (abs(dnl9) - dnl_lsb) * (abs(dnl9) gt dnl_lsb)
let lsb_ps = lsb * 1e12
print dnl1 dnl2 dnl3 dnl4 dnl5 dnl6 dnl7 dnl8 dnl9 lsb_ps dnl_lsb
.endc
.end

nand stage delay with its ring load

* the middle stage is measured: it is driven by a ring stage and drives one, plus its tap inverter
VDD vdd 0 {vdd}
VSS vss 0 0
VEN en vdd 0
VIN in 0 PULSE(0 {vdd} 200p 30p 30p 1n 2n)
XDUT vdd vss en in n1 n2 n3 t1 t2 t3 nand_stage

.control
set num_threads=1
tran 1p 2.4n 0 10p
let level = {vdd}/2
meas tran fall_s trig v(n1) val=$&level rise=1 targ v(n2) val=$&level fall=1
meas tran rise_s trig v(n1) val=$&level fall=1 targ v(n2) val=$&level rise=1
let fall_ps = fall_s*1e12
let rise_ps = rise_s*1e12
print fall_ps rise_ps
.endc
.end

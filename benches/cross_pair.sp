cross-coupled pair regeneration time constant

* the NMOS pair and two cross-coupled PMOS loads form a latch. A switch holds DA and DB together at
* the metastable point until 10 ps, and 1 nA into DA sets the side that the latch resolves to.
* The loads are no wider than the pair, so that with its gates uncrossed the pair's own
* conductance outweighs the loads' gain and the latch does not regenerate.
VDD vdd 0 {vdd}
VSS vss 0 0
XDUT da db vss vss cross_pair
XPA da db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
XPB db da vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
VEQ eq 0 PWL(0 1 10p 1 11p 0)
SEQ da db eq 0 equalize
.model equalize sw vt=0.5 vh=0.1 ron=10 roff=1e12
IOFF 0 da 1n

.control
set num_threads=1
tran 0.1p 500p 0 0.5p
let split = v(da) - v(db)
* e^2 of growth between the two measures
meas tran grow_from when split=1m rise=1
meas tran grow_to when split=7.389m rise=1
let tau_ps = (grow_to - grow_from) / 2 * 1e12
print tau_ps
.endc
.end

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

* with the shunts in, gmin stepping fails at the ss corners, so the static state is given as a guess
.nodeset v(xdut.n1)={vdd} v(xdut.n2)=0 v(xdut.n3)={vdd} v(xdut.n4)=0 v(xdut.n5)={vdd}
+ v(xdut.n6)=0 v(xdut.n7)={vdd} v(xdut.n8)=0 v(xdut.n9)={vdd}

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

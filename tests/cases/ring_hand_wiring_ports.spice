* an enable port that the wiring run has no static level for
.subckt ring_tdc VDD VSS START STOP EN LAP Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
Rw2 n1 n1__label1xt0 13.5
Cw1 n1__label1xt0 VSS 1e-15
Rw4 n2 n2__label2xt0 14.5
Cw2 n2__label2xt0 VSS 1e-15
Rw6 n3 n3__label3xt0 15.5
Cw3 n3__label3xt0 VSS 1e-15
Rw8 n4 n4__label4xt0 16.5
Cw4 n4__label4xt0 VSS 1e-15
Rw10 n5 n5__label5xt0 17.5
Cw5 n5__label5xt0 VSS 1e-15
Rw12 n6 n6__label6xt0 18.5
Cw6 n6__label6xt0 VSS 1e-15
Rw14 n7 n7__label7xt0 19.5
Cw7 n7__label7xt0 VSS 1e-15
Rw16 n8 n8__label8xt0 20.5
Cw8 n8__label8xt0 VSS 1e-15
Rw18 n9 n9__label9xt0 21.5
Cw9 n9__label9xt0 VSS 1e-15
.ends ring_tdc

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=Xclock"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 0 -60 0 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=STOP dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=CK dir=out}
B 5 77.5 7.5 82.5 12.5 {name=CKB dir=out}
T {@symname} -45 -6 0 0 0.2 0.2 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {VDD} 5 -37 0 0 0.15 0.15 {}
T {VSS} 5 27 0 0 0.15 0.15 {}
T {STOP} -55 -4 0 0 0.15 0.15 {}
T {CK} 55 -14 0 1 0.15 0.15 {}
T {CKB} 55 6 0 1 0.15 0.15 {}

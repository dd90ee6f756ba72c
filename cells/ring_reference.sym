v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=Xreference"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 45 -60 0 0 0.2 0.2 {}
T {VDD} 5 -37 0 0 0.15 0.15 {}
T {VSS} 5 27 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=REF dir=out}
T {REF} 15 -5 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=CKB dir=in}
T {CKB} -35 15 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=Xs1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=A dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=Y dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=T dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CK dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CKB dir=in}
T {@symname} -45 -6 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.15 0.15 {}
T {VSS} 5 47 0 0 0.15 0.15 {}
T {EN} -55 -26 0 0 0.15 0.15 {}
T {A} -55 14 0 0 0.15 0.15 {}
T {CK} -55 -46 0 0 0.15 0.15 {}
T {CKB} -55 34 0 0 0.15 0.15 {}
T {Y} 55 -36 0 1 0.15 0.15 {}
T {T} 55 -16 0 1 0.15 0.15 {}

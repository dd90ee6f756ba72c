v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row-end dummy fingers, as wide as the widest finger of their row in a stage (now the tap clock fingers), so they change with those} -60 -220 0 0 0.3 0.3 {}
N -60 -160 -40 -160 {lab=VDD}
N -40 -160 20 -160 {lab=VDD}
N 20 -160 60 -160 {lab=VDD}
N 20 -160 20 -130 {lab=VDD}
N -40 -100 -20 -100 {lab=VDD}
N -40 -160 -40 -100 {lab=VDD}
N 20 -100 60 -100 {lab=VDD}
N 20 -70 20 -50 {lab=VDD}
N 20 -50 60 -50 {lab=VDD}
N 60 -100 60 -50 {lab=VDD}
N 60 -160 60 -100 {lab=VDD}
N -60 100 -40 100 {lab=VSS}
N -40 100 20 100 {lab=VSS}
N 20 100 60 100 {lab=VSS}
N 20 70 20 100 {lab=VSS}
N -40 40 -20 40 {lab=VSS}
N -40 40 -40 100 {lab=VSS}
N 20 40 60 40 {lab=VSS}
N 20 10 20 -10 {lab=VSS}
N 20 -10 60 -10 {lab=VSS}
N 60 -10 60 40 {lab=VSS}
N 60 40 60 100 {lab=VSS}
C {iopin.sym} -60 -160 2 0 {name=p1 lab=VDD}
C {iopin.sym} -60 100 2 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}

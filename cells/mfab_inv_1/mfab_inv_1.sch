v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 160 -200 160 -160 {lab=VDD}
N 160 -100 160 100 {lab=Y}
N 160 160 160 200 {lab=VSS}
N 120 -130 120 130 {lab=A}
N 60 0 120 0 {lab=A}
N 160 0 240 0 {lab=Y}
N 160 -130 200 -130 {lab=VDD}
N 200 -200 200 -130 {lab=VDD}
N 160 130 200 130 {lab=VSS}
N 200 130 200 200 {lab=VSS}
N 60 -200 200 -200 {lab=VDD}
N 60 200 200 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -130 0 0 {name=MP
l=0.13u
w=1.06u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 130 0 0 {name=MN
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} 60 0 0 0 {name=p1 lab=A}
C {opin.sym} 240 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 60 -200 0 1 {name=p3 lab=VDD}
C {iopin.sym} 60 200 0 1 {name=p4 lab=VSS}

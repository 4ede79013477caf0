v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {GATE INVERTER} 60 -300 0 0 0.4 0.4 {}
N 160 -200 160 -160 {lab=VDD}
N 160 -100 160 100 {lab=g_n}
N 160 160 160 200 {lab=VSS}
N 120 -130 120 130 {lab=G}
N 60 0 120 0 {lab=G}
N 160 0 240 0 {lab=g_n}
N 160 -130 200 -130 {lab=VDD}
N 200 -200 200 -130 {lab=VDD}
N 160 130 200 130 {lab=VSS}
N 200 130 200 200 {lab=VSS}
N 60 -200 200 -200 {lab=VDD}
N 60 200 200 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -130 0 0 {name=MP_GN
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 130 0 0 {name=MN_GN
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 0 0 0 {name=l1 lab=G}
C {lab_pin.sym} 240 0 0 1 {name=l2 lab=g_n}
C {lab_pin.sym} 60 -200 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 60 200 0 0 {name=l4 lab=VSS}
T {PASS GATE} 460 -300 0 0 0.4 0.4 {}
N 560 -100 560 100 {lab=D}
N 460 0 560 0 {lab=D}
N 560 -160 560 -190 {lab=store}
N 560 -190 620 -190 {lab=store}
N 620 -190 620 190 {lab=store}
N 620 190 560 190 {lab=store}
N 560 190 560 160 {lab=store}
N 620 0 680 0 {lab=store}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 130 0 0 {name=MN_PASS
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -130 0 0 {name=MP_PASS
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 0 0 0 {name=l5 lab=D}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=store}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=G}
C {lab_pin.sym} 520 -130 0 0 {name=l8 lab=g_n}
C {lab_pin.sym} 560 130 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 560 -130 0 1 {name=l10 lab=VDD}
T {FEEDBACK} 860 -400 0 0 0.4 0.4 {}
N 960 -330 960 -290 {lab=VDD}
N 960 -230 960 -160 {lab=hold_p}
N 960 -100 960 100 {lab=store}
N 960 160 960 230 {lab=hold_n}
N 960 195 1000 195 {lab=hold_n}
N 960 -195 1000 -195 {lab=hold_p}
N 960 290 960 330 {lab=VSS}
N 960 0 1040 0 {lab=store}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -260 0 0 {name=MP_FBA
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -130 0 0 {name=MP_FBB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 130 0 0 {name=MN_FBB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 260 0 0 {name=MN_FBA
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 960 330 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1040 0 0 1 {name=l13 lab=store}
C {lab_pin.sym} 920 -260 0 0 {name=l14 lab=store_n}
C {lab_pin.sym} 920 -130 0 0 {name=l15 lab=G}
C {lab_pin.sym} 920 130 0 0 {name=l16 lab=g_n}
C {lab_pin.sym} 920 260 0 0 {name=l17 lab=store_n}
C {lab_pin.sym} 960 -260 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 960 -130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 960 130 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 960 260 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1000 -195 0 1 {name=l30 lab=hold_p}
C {lab_pin.sym} 1000 195 0 1 {name=l31 lab=hold_n}
T {FORWARD INVERTER} 1260 -300 0 0 0.4 0.4 {}
N 1360 -200 1360 -160 {lab=VDD}
N 1360 -100 1360 100 {lab=store_n}
N 1360 160 1360 200 {lab=VSS}
N 1320 -130 1320 130 {lab=store}
N 1260 0 1320 0 {lab=store}
N 1360 0 1440 0 {lab=store_n}
N 1360 -130 1400 -130 {lab=VDD}
N 1400 -200 1400 -130 {lab=VDD}
N 1360 130 1400 130 {lab=VSS}
N 1400 130 1400 200 {lab=VSS}
N 1260 -200 1400 -200 {lab=VDD}
N 1260 200 1400 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -130 0 0 {name=MP_FWD
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 130 0 0 {name=MN_FWD
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 0 0 0 {name=l22 lab=store}
C {lab_pin.sym} 1440 0 0 1 {name=l23 lab=store_n}
C {lab_pin.sym} 1260 -200 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 1260 200 0 0 {name=l25 lab=VSS}
T {Q INVERTER} 1660 -300 0 0 0.4 0.4 {}
N 1760 -200 1760 -160 {lab=VDD}
N 1760 -100 1760 100 {lab=Q}
N 1760 160 1760 200 {lab=VSS}
N 1720 -130 1720 130 {lab=store_n}
N 1660 0 1720 0 {lab=store_n}
N 1760 0 1840 0 {lab=Q}
N 1760 -130 1800 -130 {lab=VDD}
N 1800 -200 1800 -130 {lab=VDD}
N 1760 130 1800 130 {lab=VSS}
N 1800 130 1800 200 {lab=VSS}
N 1660 -200 1800 -200 {lab=VDD}
N 1660 200 1800 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -130 0 0 {name=MP_Q
l=0.13u
w=1.06u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 130 0 0 {name=MN_Q
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1660 0 0 0 {name=l26 lab=store_n}
C {lab_pin.sym} 1840 0 0 1 {name=l27 lab=Q}
C {lab_pin.sym} 1660 -200 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1660 200 0 0 {name=l29 lab=VSS}
T {QN INVERTER} 2060 -300 0 0 0.4 0.4 {}
N 2160 -200 2160 -160 {lab=VDD}
N 2160 -100 2160 100 {lab=QN}
N 2160 160 2160 200 {lab=VSS}
N 2120 -130 2120 130 {lab=store}
N 2060 0 2120 0 {lab=store}
N 2160 0 2240 0 {lab=QN}
N 2160 -130 2200 -130 {lab=VDD}
N 2200 -200 2200 -130 {lab=VDD}
N 2160 130 2200 130 {lab=VSS}
N 2200 130 2200 200 {lab=VSS}
N 2060 -200 2200 -200 {lab=VDD}
N 2060 200 2200 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -130 0 0 {name=MP_QN
l=0.13u
w=1.06u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 130 0 0 {name=MN_QN
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 0 0 0 {name=l32 lab=store}
C {lab_pin.sym} 2240 0 0 1 {name=l33 lab=QN}
C {lab_pin.sym} 2060 -200 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 2060 200 0 0 {name=l35 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=D}
C {ipin.sym} -300 60 0 0 {name=p2 lab=G}
C {opin.sym} -300 120 0 0 {name=p3 lab=Q}
C {opin.sym} -300 180 0 0 {name=p4 lab=QN}
C {iopin.sym} -300 240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 300 0 0 {name=p6 lab=VSS}

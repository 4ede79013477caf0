v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {SELECT INVERTERS} 0 -120 0 0 0.4 0.4 {}
T {TRANSMISSION GATES} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=MP_SN0
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 120 0 0 {name=MN_SN0
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 140 30 140 60 {lab=s0_n}
N 140 60 140 90 {lab=s0_n}
N 140 60 220 60 {lab=s0_n}
N 100 0 100 60 {lab=S0}
N 100 60 100 120 {lab=S0}
N 40 60 100 60 {lab=S0}
N 140 -30 140 -60 {lab=VDD}
N 140 -60 180 -60 {lab=VDD}
N 180 -60 180 0 {lab=VDD}
N 140 0 180 0 {lab=VDD}
N 140 150 140 180 {lab=VSS}
N 140 180 180 180 {lab=VSS}
N 180 180 180 120 {lab=VSS}
N 140 120 180 120 {lab=VSS}
C {lab_pin.sym} 140 -60 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 140 180 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 40 60 0 0 {name=l3 lab=S0}
C {lab_pin.sym} 220 60 0 1 {name=l4 lab=s0_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 420 0 0 {name=MP_T0
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 540 0 0 {name=MN_T0
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 140 450 140 480 {lab=A0}
N 140 480 140 510 {lab=A0}
N 40 480 140 480 {lab=A0}
N 140 390 140 360 {lab=mux}
N 140 360 220 360 {lab=mux}
N 220 360 220 600 {lab=mux}
N 140 570 140 600 {lab=mux}
N 140 600 220 600 {lab=mux}
C {lab_pin.sym} 40 480 0 0 {name=l5 lab=A0}
C {lab_pin.sym} 220 480 0 1 {name=l6 lab=mux}
C {lab_pin.sym} 100 420 0 0 {name=l7 lab=s0_n}
C {lab_pin.sym} 100 540 0 0 {name=l8 lab=S0}
C {lab_pin.sym} 140 420 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 140 540 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP_SN1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=MN_SN1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 30 540 60 {lab=s1_n}
N 540 60 540 90 {lab=s1_n}
N 540 60 620 60 {lab=s1_n}
N 500 0 500 60 {lab=S1}
N 500 60 500 120 {lab=S1}
N 440 60 500 60 {lab=S1}
N 540 -30 540 -60 {lab=VDD}
N 540 -60 580 -60 {lab=VDD}
N 580 -60 580 0 {lab=VDD}
N 540 0 580 0 {lab=VDD}
N 540 150 540 180 {lab=VSS}
N 540 180 580 180 {lab=VSS}
N 580 180 580 120 {lab=VSS}
N 540 120 580 120 {lab=VSS}
C {lab_pin.sym} 540 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 540 180 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 440 60 0 0 {name=l13 lab=S1}
C {lab_pin.sym} 620 60 0 1 {name=l14 lab=s1_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 0 {name=MP_T1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=MN_T1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 450 540 480 {lab=A1}
N 540 480 540 510 {lab=A1}
N 440 480 540 480 {lab=A1}
N 540 390 540 360 {lab=mux}
N 540 360 620 360 {lab=mux}
N 620 360 620 600 {lab=mux}
N 540 570 540 600 {lab=mux}
N 540 600 620 600 {lab=mux}
C {lab_pin.sym} 440 480 0 0 {name=l15 lab=A1}
C {lab_pin.sym} 620 480 0 1 {name=l16 lab=mux}
C {lab_pin.sym} 500 420 0 0 {name=l17 lab=s1_n}
C {lab_pin.sym} 500 540 0 0 {name=l18 lab=S1}
C {lab_pin.sym} 540 420 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 540 540 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=MP_SN2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 120 0 0 {name=MN_SN2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 30 940 60 {lab=s2_n}
N 940 60 940 90 {lab=s2_n}
N 940 60 1020 60 {lab=s2_n}
N 900 0 900 60 {lab=S2}
N 900 60 900 120 {lab=S2}
N 840 60 900 60 {lab=S2}
N 940 -30 940 -60 {lab=VDD}
N 940 -60 980 -60 {lab=VDD}
N 980 -60 980 0 {lab=VDD}
N 940 0 980 0 {lab=VDD}
N 940 150 940 180 {lab=VSS}
N 940 180 980 180 {lab=VSS}
N 980 180 980 120 {lab=VSS}
N 940 120 980 120 {lab=VSS}
C {lab_pin.sym} 940 -60 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 940 180 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 840 60 0 0 {name=l23 lab=S2}
C {lab_pin.sym} 1020 60 0 1 {name=l24 lab=s2_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 420 0 0 {name=MP_T2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 540 0 0 {name=MN_T2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 450 940 480 {lab=A2}
N 940 480 940 510 {lab=A2}
N 840 480 940 480 {lab=A2}
N 940 390 940 360 {lab=mux}
N 940 360 1020 360 {lab=mux}
N 1020 360 1020 600 {lab=mux}
N 940 570 940 600 {lab=mux}
N 940 600 1020 600 {lab=mux}
C {lab_pin.sym} 840 480 0 0 {name=l25 lab=A2}
C {lab_pin.sym} 1020 480 0 1 {name=l26 lab=mux}
C {lab_pin.sym} 900 420 0 0 {name=l27 lab=s2_n}
C {lab_pin.sym} 900 540 0 0 {name=l28 lab=S2}
C {lab_pin.sym} 940 420 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 940 540 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MP_SN3
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 120 0 0 {name=MN_SN3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1340 30 1340 60 {lab=s3_n}
N 1340 60 1340 90 {lab=s3_n}
N 1340 60 1420 60 {lab=s3_n}
N 1300 0 1300 60 {lab=S3}
N 1300 60 1300 120 {lab=S3}
N 1240 60 1300 60 {lab=S3}
N 1340 -30 1340 -60 {lab=VDD}
N 1340 -60 1380 -60 {lab=VDD}
N 1380 -60 1380 0 {lab=VDD}
N 1340 0 1380 0 {lab=VDD}
N 1340 150 1340 180 {lab=VSS}
N 1340 180 1380 180 {lab=VSS}
N 1380 180 1380 120 {lab=VSS}
N 1340 120 1380 120 {lab=VSS}
C {lab_pin.sym} 1340 -60 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1340 180 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1240 60 0 0 {name=l33 lab=S3}
C {lab_pin.sym} 1420 60 0 1 {name=l34 lab=s3_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 420 0 0 {name=MP_T3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 540 0 0 {name=MN_T3
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1340 450 1340 480 {lab=A3}
N 1340 480 1340 510 {lab=A3}
N 1240 480 1340 480 {lab=A3}
N 1340 390 1340 360 {lab=mux}
N 1340 360 1420 360 {lab=mux}
N 1420 360 1420 600 {lab=mux}
N 1340 570 1340 600 {lab=mux}
N 1340 600 1420 600 {lab=mux}
C {lab_pin.sym} 1240 480 0 0 {name=l35 lab=A3}
C {lab_pin.sym} 1420 480 0 1 {name=l36 lab=mux}
C {lab_pin.sym} 1300 420 0 0 {name=l37 lab=s3_n}
C {lab_pin.sym} 1300 540 0 0 {name=l38 lab=S3}
C {lab_pin.sym} 1340 420 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1340 540 0 1 {name=l40 lab=VSS}
T {OUTPUT} 1720 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MP_R
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 120 0 0 {name=MN_R
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1840 30 1840 60 {lab=mux_n}
N 1840 60 1840 90 {lab=mux_n}
N 1840 60 1920 60 {lab=mux_n}
N 1800 0 1800 60 {lab=mux}
N 1800 60 1800 120 {lab=mux}
N 1740 60 1800 60 {lab=mux}
N 1840 -30 1840 -60 {lab=VDD}
N 1840 -60 1880 -60 {lab=VDD}
N 1880 -60 1880 0 {lab=VDD}
N 1840 0 1880 0 {lab=VDD}
N 1840 150 1840 180 {lab=VSS}
N 1840 180 1880 180 {lab=VSS}
N 1880 180 1880 120 {lab=VSS}
N 1840 120 1880 120 {lab=VSS}
C {lab_pin.sym} 1840 -60 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1840 180 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1740 60 0 0 {name=l43 lab=mux}
C {lab_pin.sym} 1920 60 0 1 {name=l44 lab=mux_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 0 0 0 {name=MP_Y
l=0.13u
w=1.06u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 120 0 0 {name=MN_Y
l=0.13u
w=0.70u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2140 30 2140 60 {lab=Y}
N 2140 60 2140 90 {lab=Y}
N 2140 60 2220 60 {lab=Y}
N 2100 0 2100 60 {lab=mux_n}
N 2100 60 2100 120 {lab=mux_n}
N 2040 60 2100 60 {lab=mux_n}
N 2140 -30 2140 -60 {lab=VDD}
N 2140 -60 2180 -60 {lab=VDD}
N 2180 -60 2180 0 {lab=VDD}
N 2140 0 2180 0 {lab=VDD}
N 2140 150 2140 180 {lab=VSS}
N 2140 180 2180 180 {lab=VSS}
N 2180 180 2180 120 {lab=VSS}
N 2140 120 2180 120 {lab=VSS}
C {lab_pin.sym} 2140 -60 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2140 180 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2040 60 0 0 {name=l47 lab=mux_n}
C {lab_pin.sym} 2220 60 0 1 {name=l48 lab=Y}
C {ipin.sym} -300 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -300 60 0 0 {name=p2 lab=A1}
C {ipin.sym} -300 120 0 0 {name=p3 lab=A2}
C {ipin.sym} -300 180 0 0 {name=p4 lab=A3}
C {ipin.sym} -300 240 0 0 {name=p5 lab=S0}
C {ipin.sym} -300 300 0 0 {name=p6 lab=S1}
C {ipin.sym} -300 360 0 0 {name=p7 lab=S2}
C {ipin.sym} -300 420 0 0 {name=p8 lab=S3}
C {opin.sym} -300 480 0 0 {name=p9 lab=Y}
C {iopin.sym} -300 540 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 600 0 0 {name=p11 lab=VSS}

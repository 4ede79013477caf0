v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {CLOCK CHAIN} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=MP_CKB
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 30 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MN_CKB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP_CK
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l10 lab=ck}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=ckb}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN_CK
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 740 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 700 0 0 0 {name=l15 lab=ckb}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=MP_CKBD
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 960 30 0 1 {name=l18 lab=ckbd}
C {lab_pin.sym} 920 0 0 0 {name=l19 lab=ck}
C {lab_pin.sym} 960 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MN_CKBD
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -30 0 1 {name=l21 lab=ckbd}
C {lab_pin.sym} 1180 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1140 0 0 0 {name=l23 lab=ck}
C {lab_pin.sym} 1180 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 0 0 0 {name=MP_CKD
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1400 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1400 30 0 1 {name=l26 lab=ckd}
C {lab_pin.sym} 1360 0 0 0 {name=l27 lab=ckbd}
C {lab_pin.sym} 1400 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN_CKD
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l29 lab=ckd}
C {lab_pin.sym} 1620 30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l31 lab=ckbd}
C {lab_pin.sym} 1620 0 0 1 {name=l32 lab=VSS}
T {MODE BUFFERS} 0 170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 260 0 0 {name=MP_MA
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 80 290 0 1 {name=l34 lab=ma_n}
C {lab_pin.sym} 40 260 0 0 {name=l35 lab=MA}
C {lab_pin.sym} 80 260 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 260 0 0 {name=MN_MA
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 230 0 1 {name=l37 lab=ma_n}
C {lab_pin.sym} 300 290 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 260 260 0 0 {name=l39 lab=MA}
C {lab_pin.sym} 300 260 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=MP_MASINK
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 520 290 0 1 {name=l42 lab=ma_sink}
C {lab_pin.sym} 480 260 0 0 {name=l43 lab=ma_n}
C {lab_pin.sym} 520 260 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MN_MASINK
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 230 0 1 {name=l45 lab=ma_sink}
C {lab_pin.sym} 740 290 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 700 260 0 0 {name=l47 lab=ma_n}
C {lab_pin.sym} 740 260 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 260 0 0 {name=MP_MB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 230 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 960 290 0 1 {name=l50 lab=mb_n}
C {lab_pin.sym} 920 260 0 0 {name=l51 lab=MB}
C {lab_pin.sym} 960 260 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 260 0 0 {name=MN_MB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 230 0 1 {name=l53 lab=mb_n}
C {lab_pin.sym} 1180 290 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1140 260 0 0 {name=l55 lab=MB}
C {lab_pin.sym} 1180 260 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 260 0 0 {name=MP_MBSINK
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1400 230 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1400 290 0 1 {name=l58 lab=mb_sink}
C {lab_pin.sym} 1360 260 0 0 {name=l59 lab=mb_n}
C {lab_pin.sym} 1400 260 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MN_MBSINK
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 230 0 1 {name=l61 lab=mb_sink}
C {lab_pin.sym} 1620 290 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1580 260 0 0 {name=l63 lab=mb_n}
C {lab_pin.sym} 1620 260 0 1 {name=l64 lab=VSS}
T {PULSE GENERATOR} 0 430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 520 0 0 {name=MP1
l=0.18u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 490 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 80 550 0 1 {name=l66 lab=pulse_n}
C {lab_pin.sym} 40 520 0 0 {name=l67 lab=CLK}
C {lab_pin.sym} 80 520 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 520 0 0 {name=MN1
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 490 0 1 {name=l69 lab=pulse_n}
C {lab_pin.sym} 300 550 0 1 {name=l70 lab=rise_mid}
C {lab_pin.sym} 260 520 0 0 {name=l71 lab=CLK}
C {lab_pin.sym} 300 520 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=MN2
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 490 0 1 {name=l73 lab=rise_mid}
C {lab_pin.sym} 520 550 0 1 {name=l74 lab=ma_sink}
C {lab_pin.sym} 480 520 0 0 {name=l75 lab=ckbd}
C {lab_pin.sym} 520 520 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=MP2
l=0.18u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 490 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 740 550 0 1 {name=l78 lab=pulse_n}
C {lab_pin.sym} 700 520 0 0 {name=l79 lab=ckb}
C {lab_pin.sym} 740 520 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 520 0 0 {name=MN3
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 490 0 1 {name=l81 lab=pulse_n}
C {lab_pin.sym} 960 550 0 1 {name=l82 lab=fall_mid}
C {lab_pin.sym} 920 520 0 0 {name=l83 lab=ckb}
C {lab_pin.sym} 960 520 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 520 0 0 {name=MN4
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 490 0 1 {name=l85 lab=fall_mid}
C {lab_pin.sym} 1180 550 0 1 {name=l86 lab=mb_sink}
C {lab_pin.sym} 1140 520 0 0 {name=l87 lab=ckd}
C {lab_pin.sym} 1180 520 0 1 {name=l88 lab=VSS}
T {PULSE DRIVERS} 0 690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 780 0 0 {name=MP_P
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 750 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 80 810 0 1 {name=l90 lab=p}
C {lab_pin.sym} 40 780 0 0 {name=l91 lab=pulse_n}
C {lab_pin.sym} 80 780 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 780 0 0 {name=MN_P
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 750 0 1 {name=l93 lab=p}
C {lab_pin.sym} 300 810 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 260 780 0 0 {name=l95 lab=pulse_n}
C {lab_pin.sym} 300 780 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 780 0 0 {name=MP_PB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 750 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 520 810 0 1 {name=l98 lab=pb}
C {lab_pin.sym} 480 780 0 0 {name=l99 lab=p}
C {lab_pin.sym} 520 780 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MN_PB
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 750 0 1 {name=l101 lab=pb}
C {lab_pin.sym} 740 810 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 700 780 0 0 {name=l103 lab=p}
C {lab_pin.sym} 740 780 0 1 {name=l104 lab=VSS}
T {LATCH} 0 950 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1040 0 0 {name=MN_PASS
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 1010 0 1 {name=l105 lab=D}
C {lab_pin.sym} 80 1070 0 1 {name=l106 lab=store}
C {lab_pin.sym} 40 1040 0 0 {name=l107 lab=p}
C {lab_pin.sym} 80 1040 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1040 0 0 {name=MP_PASS
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 1010 0 1 {name=l109 lab=store}
C {lab_pin.sym} 300 1070 0 1 {name=l110 lab=D}
C {lab_pin.sym} 260 1040 0 0 {name=l111 lab=pb}
C {lab_pin.sym} 300 1040 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1040 0 0 {name=MP_FWD
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 1010 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 520 1070 0 1 {name=l114 lab=store_n}
C {lab_pin.sym} 480 1040 0 0 {name=l115 lab=store}
C {lab_pin.sym} 520 1040 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=MN_FWD
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1010 0 1 {name=l117 lab=store_n}
C {lab_pin.sym} 740 1070 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 700 1040 0 0 {name=l119 lab=store}
C {lab_pin.sym} 740 1040 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1040 0 0 {name=MP_HOLDA
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 1010 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 960 1070 0 1 {name=l122 lab=hold_p}
C {lab_pin.sym} 920 1040 0 0 {name=l123 lab=store_n}
C {lab_pin.sym} 960 1040 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1040 0 0 {name=MP_HOLDB
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1010 0 1 {name=l125 lab=hold_p}
C {lab_pin.sym} 1180 1070 0 1 {name=l126 lab=store}
C {lab_pin.sym} 1140 1040 0 0 {name=l127 lab=p}
C {lab_pin.sym} 1180 1040 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1040 0 0 {name=MN_HOLDB
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 1010 0 1 {name=l129 lab=store}
C {lab_pin.sym} 1400 1070 0 1 {name=l130 lab=hold_n}
C {lab_pin.sym} 1360 1040 0 0 {name=l131 lab=pb}
C {lab_pin.sym} 1400 1040 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MN_HOLDA
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1010 0 1 {name=l133 lab=hold_n}
C {lab_pin.sym} 1620 1070 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1580 1040 0 0 {name=l135 lab=store_n}
C {lab_pin.sym} 1620 1040 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1040 0 0 {name=MP_Q
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 1010 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1840 1070 0 1 {name=l138 lab=Q}
C {lab_pin.sym} 1800 1040 0 0 {name=l139 lab=store_n}
C {lab_pin.sym} 1840 1040 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1040 0 0 {name=MN_Q
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1010 0 1 {name=l141 lab=Q}
C {lab_pin.sym} 2060 1070 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2020 1040 0 0 {name=l143 lab=store_n}
C {lab_pin.sym} 2060 1040 0 1 {name=l144 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=D}
C {ipin.sym} -300 60 0 0 {name=p2 lab=CLK}
C {ipin.sym} -300 120 0 0 {name=p3 lab=MA}
C {ipin.sym} -300 180 0 0 {name=p4 lab=MB}
C {opin.sym} -300 240 0 0 {name=p5 lab=Q}
C {iopin.sym} -300 300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p7 lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=bp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=bn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -200 120 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -200 160 0 0 {name=p5 lab=c1}
C {iopin.sym} -200 200 0 0 {name=p6 lab=c2}
C {iopin.sym} -200 240 0 0 {name=p7 lab=e1}
C {iopin.sym} -200 280 0 0 {name=p8 lab=e2}
C {iopin.sym} -200 320 0 0 {name=p9 lab=x}
C {iopin.sym} -200 360 0 0 {name=p10 lab=y}
C {opin.sym} -200 400 0 0 {name=p11 lab=op}
C {opin.sym} -200 440 0 0 {name=p12 lab=on}
C {iopin.sym} -200 480 0 0 {name=p13 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=c1}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=bp}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=e1}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=gnd}
T {Q1, 16 units at 125 uA each, rb and mismatch spread} 130 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q1_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=c1}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=bp}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=e1}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 0 0 0 {name=Q1_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=c1}
C {lab_pin.sym} 600 0 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 640 30 0 1 {name=l11 lab=e1}
C {lab_pin.sym} 640 0 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 0 0 0 {name=Q1_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=c1}
C {lab_pin.sym} 860 0 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 900 30 0 1 {name=l15 lab=e1}
C {lab_pin.sym} 900 0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 0 0 0 {name=Q1_5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 -30 0 1 {name=l17 lab=c1}
C {lab_pin.sym} 1120 0 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 1160 30 0 1 {name=l19 lab=e1}
C {lab_pin.sym} 1160 0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q1_6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=c1}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=bp}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=e1}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 220 0 0 {name=Q1_7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 190 0 1 {name=l25 lab=c1}
C {lab_pin.sym} 80 220 0 0 {name=l26 lab=bp}
C {lab_pin.sym} 120 250 0 1 {name=l27 lab=e1}
C {lab_pin.sym} 120 220 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 220 0 0 {name=Q1_8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 190 0 1 {name=l29 lab=c1}
C {lab_pin.sym} 340 220 0 0 {name=l30 lab=bp}
C {lab_pin.sym} 380 250 0 1 {name=l31 lab=e1}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 220 0 0 {name=Q1_9
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 190 0 1 {name=l33 lab=c1}
C {lab_pin.sym} 600 220 0 0 {name=l34 lab=bp}
C {lab_pin.sym} 640 250 0 1 {name=l35 lab=e1}
C {lab_pin.sym} 640 220 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 220 0 0 {name=Q1_10
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 190 0 1 {name=l37 lab=c1}
C {lab_pin.sym} 860 220 0 0 {name=l38 lab=bp}
C {lab_pin.sym} 900 250 0 1 {name=l39 lab=e1}
C {lab_pin.sym} 900 220 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 220 0 0 {name=Q1_11
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 190 0 1 {name=l41 lab=c1}
C {lab_pin.sym} 1120 220 0 0 {name=l42 lab=bp}
C {lab_pin.sym} 1160 250 0 1 {name=l43 lab=e1}
C {lab_pin.sym} 1160 220 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 220 0 0 {name=Q1_12
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 190 0 1 {name=l45 lab=c1}
C {lab_pin.sym} 1380 220 0 0 {name=l46 lab=bp}
C {lab_pin.sym} 1420 250 0 1 {name=l47 lab=e1}
C {lab_pin.sym} 1420 220 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 440 0 0 {name=Q1_13
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 410 0 1 {name=l49 lab=c1}
C {lab_pin.sym} 80 440 0 0 {name=l50 lab=bp}
C {lab_pin.sym} 120 470 0 1 {name=l51 lab=e1}
C {lab_pin.sym} 120 440 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 440 0 0 {name=Q1_14
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 410 0 1 {name=l53 lab=c1}
C {lab_pin.sym} 340 440 0 0 {name=l54 lab=bp}
C {lab_pin.sym} 380 470 0 1 {name=l55 lab=e1}
C {lab_pin.sym} 380 440 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 440 0 0 {name=Q1_15
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 410 0 1 {name=l57 lab=c1}
C {lab_pin.sym} 600 440 0 0 {name=l58 lab=bp}
C {lab_pin.sym} 640 470 0 1 {name=l59 lab=e1}
C {lab_pin.sym} 640 440 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 440 0 0 {name=Q1_16
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 410 0 1 {name=l61 lab=c1}
C {lab_pin.sym} 860 440 0 0 {name=l62 lab=bp}
C {lab_pin.sym} 900 470 0 1 {name=l63 lab=e1}
C {lab_pin.sym} 900 440 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 440 0 0 {name=Q2_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 410 0 1 {name=l65 lab=c2}
C {lab_pin.sym} 1120 440 0 0 {name=l66 lab=bn}
C {lab_pin.sym} 1160 470 0 1 {name=l67 lab=e2}
C {lab_pin.sym} 1160 440 0 1 {name=l68 lab=gnd}
T {Q2, mirror of Q1} 1170 480 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1400 440 0 0 {name=Q2_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 410 0 1 {name=l69 lab=c2}
C {lab_pin.sym} 1380 440 0 0 {name=l70 lab=bn}
C {lab_pin.sym} 1420 470 0 1 {name=l71 lab=e2}
C {lab_pin.sym} 1420 440 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 660 0 0 {name=Q2_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 630 0 1 {name=l73 lab=c2}
C {lab_pin.sym} 80 660 0 0 {name=l74 lab=bn}
C {lab_pin.sym} 120 690 0 1 {name=l75 lab=e2}
C {lab_pin.sym} 120 660 0 1 {name=l76 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 660 0 0 {name=Q2_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 630 0 1 {name=l77 lab=c2}
C {lab_pin.sym} 340 660 0 0 {name=l78 lab=bn}
C {lab_pin.sym} 380 690 0 1 {name=l79 lab=e2}
C {lab_pin.sym} 380 660 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 660 0 0 {name=Q2_5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 630 0 1 {name=l81 lab=c2}
C {lab_pin.sym} 600 660 0 0 {name=l82 lab=bn}
C {lab_pin.sym} 640 690 0 1 {name=l83 lab=e2}
C {lab_pin.sym} 640 660 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 660 0 0 {name=Q2_6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 630 0 1 {name=l85 lab=c2}
C {lab_pin.sym} 860 660 0 0 {name=l86 lab=bn}
C {lab_pin.sym} 900 690 0 1 {name=l87 lab=e2}
C {lab_pin.sym} 900 660 0 1 {name=l88 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 660 0 0 {name=Q2_7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 630 0 1 {name=l89 lab=c2}
C {lab_pin.sym} 1120 660 0 0 {name=l90 lab=bn}
C {lab_pin.sym} 1160 690 0 1 {name=l91 lab=e2}
C {lab_pin.sym} 1160 660 0 1 {name=l92 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 660 0 0 {name=Q2_8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 630 0 1 {name=l93 lab=c2}
C {lab_pin.sym} 1380 660 0 0 {name=l94 lab=bn}
C {lab_pin.sym} 1420 690 0 1 {name=l95 lab=e2}
C {lab_pin.sym} 1420 660 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 880 0 0 {name=Q2_9
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 850 0 1 {name=l97 lab=c2}
C {lab_pin.sym} 80 880 0 0 {name=l98 lab=bn}
C {lab_pin.sym} 120 910 0 1 {name=l99 lab=e2}
C {lab_pin.sym} 120 880 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 880 0 0 {name=Q2_10
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 850 0 1 {name=l101 lab=c2}
C {lab_pin.sym} 340 880 0 0 {name=l102 lab=bn}
C {lab_pin.sym} 380 910 0 1 {name=l103 lab=e2}
C {lab_pin.sym} 380 880 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 880 0 0 {name=Q2_11
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 850 0 1 {name=l105 lab=c2}
C {lab_pin.sym} 600 880 0 0 {name=l106 lab=bn}
C {lab_pin.sym} 640 910 0 1 {name=l107 lab=e2}
C {lab_pin.sym} 640 880 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 880 0 0 {name=Q2_12
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 850 0 1 {name=l109 lab=c2}
C {lab_pin.sym} 860 880 0 0 {name=l110 lab=bn}
C {lab_pin.sym} 900 910 0 1 {name=l111 lab=e2}
C {lab_pin.sym} 900 880 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 880 0 0 {name=Q2_13
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 850 0 1 {name=l113 lab=c2}
C {lab_pin.sym} 1120 880 0 0 {name=l114 lab=bn}
C {lab_pin.sym} 1160 910 0 1 {name=l115 lab=e2}
C {lab_pin.sym} 1160 880 0 1 {name=l116 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 880 0 0 {name=Q2_14
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 850 0 1 {name=l117 lab=c2}
C {lab_pin.sym} 1380 880 0 0 {name=l118 lab=bn}
C {lab_pin.sym} 1420 910 0 1 {name=l119 lab=e2}
C {lab_pin.sym} 1420 880 0 1 {name=l120 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 1100 0 0 {name=Q2_15
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 1070 0 1 {name=l121 lab=c2}
C {lab_pin.sym} 80 1100 0 0 {name=l122 lab=bn}
C {lab_pin.sym} 120 1130 0 1 {name=l123 lab=e2}
C {lab_pin.sym} 120 1100 0 1 {name=l124 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 1100 0 0 {name=Q2_16
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 1070 0 1 {name=l125 lab=c2}
C {lab_pin.sym} 340 1100 0 0 {name=l126 lab=bn}
C {lab_pin.sym} 380 1130 0 1 {name=l127 lab=e2}
C {lab_pin.sym} 380 1100 0 1 {name=l128 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 620 1100 0 0 {name=CEE
model=cap_cmim
spiceprefix=X
m=1
w=34u
l=34u
}
C {lab_pin.sym} 620 1070 0 0 {name=l129 lab=e1}
C {lab_pin.sym} 620 1130 0 0 {name=l130 lab=e2}
T {C_EE 1.73 pF, k1 near 105 ohm at 915 MHz} 650 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 880 1100 0 0 {name=C1
model=cap_cmim
spiceprefix=X
m=1
w=80u
l=80u
}
C {lab_pin.sym} 880 1070 0 0 {name=l131 lab=c1}
C {lab_pin.sym} 880 1130 0 0 {name=l132 lab=x}
T {C1 9.6 pF, 18 ohm at 915 MHz} 910 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1100 0 0 {name=C2
model=cap_cmim
spiceprefix=X
m=1
w=80u
l=80u
}
C {lab_pin.sym} 1140 1070 0 0 {name=l133 lab=c2}
C {lab_pin.sym} 1140 1130 0 0 {name=l134 lab=y}
T {C2 mirror of C1} 1170 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1100 0 0 {name=CX1
model=cap_cmim
spiceprefix=X
m=1
w=36u
l=36u
}
C {lab_pin.sym} 1400 1070 0 0 {name=l135 lab=x}
C {lab_pin.sym} 1400 1130 0 0 {name=l136 lab=gnd}
T {C_X 1.9 pF, with bottom plates the X pole sits near 1.3 GHz} 1430 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 100 1320 0 0 {name=CX2
model=cap_cmim
spiceprefix=X
m=1
w=36u
l=36u
}
C {lab_pin.sym} 100 1290 0 0 {name=l137 lab=y}
C {lab_pin.sym} 100 1350 0 0 {name=l138 lab=gnd}
T {C_X at Y} 130 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 360 1320 0 0 {name=Q3_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 1290 0 1 {name=l139 lab=op}
C {lab_pin.sym} 340 1320 0 0 {name=l140 lab=lo_p}
C {lab_pin.sym} 380 1350 0 1 {name=l141 lab=x}
C {lab_pin.sym} 380 1320 0 1 {name=l142 lab=gnd}
T {quad Q3, 4 units, 0.5 mA when on} 390 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 620 1320 0 0 {name=Q3_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 1290 0 1 {name=l143 lab=op}
C {lab_pin.sym} 600 1320 0 0 {name=l144 lab=lo_p}
C {lab_pin.sym} 640 1350 0 1 {name=l145 lab=x}
C {lab_pin.sym} 640 1320 0 1 {name=l146 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 1320 0 0 {name=Q3_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 1290 0 1 {name=l147 lab=op}
C {lab_pin.sym} 860 1320 0 0 {name=l148 lab=lo_p}
C {lab_pin.sym} 900 1350 0 1 {name=l149 lab=x}
C {lab_pin.sym} 900 1320 0 1 {name=l150 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 1320 0 0 {name=Q3_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 1290 0 1 {name=l151 lab=op}
C {lab_pin.sym} 1120 1320 0 0 {name=l152 lab=lo_p}
C {lab_pin.sym} 1160 1350 0 1 {name=l153 lab=x}
C {lab_pin.sym} 1160 1320 0 1 {name=l154 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 1320 0 0 {name=Q4_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 1290 0 1 {name=l155 lab=on}
C {lab_pin.sym} 1380 1320 0 0 {name=l156 lab=lo_n}
C {lab_pin.sym} 1420 1350 0 1 {name=l157 lab=x}
C {lab_pin.sym} 1420 1320 0 1 {name=l158 lab=gnd}
T {quad Q4} 1430 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 100 1540 0 0 {name=Q4_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 1510 0 1 {name=l159 lab=on}
C {lab_pin.sym} 80 1540 0 0 {name=l160 lab=lo_n}
C {lab_pin.sym} 120 1570 0 1 {name=l161 lab=x}
C {lab_pin.sym} 120 1540 0 1 {name=l162 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 1540 0 0 {name=Q4_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 1510 0 1 {name=l163 lab=on}
C {lab_pin.sym} 340 1540 0 0 {name=l164 lab=lo_n}
C {lab_pin.sym} 380 1570 0 1 {name=l165 lab=x}
C {lab_pin.sym} 380 1540 0 1 {name=l166 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 1540 0 0 {name=Q4_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 1510 0 1 {name=l167 lab=on}
C {lab_pin.sym} 600 1540 0 0 {name=l168 lab=lo_n}
C {lab_pin.sym} 640 1570 0 1 {name=l169 lab=x}
C {lab_pin.sym} 640 1540 0 1 {name=l170 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 1540 0 0 {name=Q5_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 1510 0 1 {name=l171 lab=op}
C {lab_pin.sym} 860 1540 0 0 {name=l172 lab=lo_n}
C {lab_pin.sym} 900 1570 0 1 {name=l173 lab=y}
C {lab_pin.sym} 900 1540 0 1 {name=l174 lab=gnd}
T {quad Q5} 910 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1140 1540 0 0 {name=Q5_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 1510 0 1 {name=l175 lab=op}
C {lab_pin.sym} 1120 1540 0 0 {name=l176 lab=lo_n}
C {lab_pin.sym} 1160 1570 0 1 {name=l177 lab=y}
C {lab_pin.sym} 1160 1540 0 1 {name=l178 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 1540 0 0 {name=Q5_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 1510 0 1 {name=l179 lab=op}
C {lab_pin.sym} 1380 1540 0 0 {name=l180 lab=lo_n}
C {lab_pin.sym} 1420 1570 0 1 {name=l181 lab=y}
C {lab_pin.sym} 1420 1540 0 1 {name=l182 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 1760 0 0 {name=Q5_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 1730 0 1 {name=l183 lab=op}
C {lab_pin.sym} 80 1760 0 0 {name=l184 lab=lo_n}
C {lab_pin.sym} 120 1790 0 1 {name=l185 lab=y}
C {lab_pin.sym} 120 1760 0 1 {name=l186 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 1760 0 0 {name=Q6_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 1730 0 1 {name=l187 lab=on}
C {lab_pin.sym} 340 1760 0 0 {name=l188 lab=lo_p}
C {lab_pin.sym} 380 1790 0 1 {name=l189 lab=y}
C {lab_pin.sym} 380 1760 0 1 {name=l190 lab=gnd}
T {quad Q6} 390 1800 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 620 1760 0 0 {name=Q6_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 1730 0 1 {name=l191 lab=on}
C {lab_pin.sym} 600 1760 0 0 {name=l192 lab=lo_p}
C {lab_pin.sym} 640 1790 0 1 {name=l193 lab=y}
C {lab_pin.sym} 640 1760 0 1 {name=l194 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 1760 0 0 {name=Q6_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 1730 0 1 {name=l195 lab=on}
C {lab_pin.sym} 860 1760 0 0 {name=l196 lab=lo_p}
C {lab_pin.sym} 900 1790 0 1 {name=l197 lab=y}
C {lab_pin.sym} 900 1760 0 1 {name=l198 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 1760 0 0 {name=Q6_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 1730 0 1 {name=l199 lab=on}
C {lab_pin.sym} 1120 1760 0 0 {name=l200 lab=lo_p}
C {lab_pin.sym} 1160 1790 0 1 {name=l201 lab=y}
C {lab_pin.sym} 1160 1760 0 1 {name=l202 lab=gnd}

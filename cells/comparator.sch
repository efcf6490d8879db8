v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ntail}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 160 0 0 {name=p5 lab=inn}
C {ipin.sym} -200 200 0 0 {name=p6 lab=strobe}
C {ipin.sym} -200 240 0 0 {name=p7 lab=comp_en}
C {opin.sym} -200 280 0 0 {name=p8 lab=comp}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=collector_a}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=emitter}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=gnd}
T {16 units a side, 0.9 mV sigma} 130 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=collector_a}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=emitter}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 0 0 0 {name=QA3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=collector_a}
C {lab_pin.sym} 600 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 640 30 0 1 {name=l11 lab=emitter}
C {lab_pin.sym} 640 0 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 0 0 0 {name=QA4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=collector_a}
C {lab_pin.sym} 860 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 900 30 0 1 {name=l15 lab=emitter}
C {lab_pin.sym} 900 0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 0 0 0 {name=QA5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 -30 0 1 {name=l17 lab=collector_a}
C {lab_pin.sym} 1120 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 1160 30 0 1 {name=l19 lab=emitter}
C {lab_pin.sym} 1160 0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QA6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=collector_a}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=emitter}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 220 0 0 {name=QA7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 190 0 1 {name=l25 lab=collector_a}
C {lab_pin.sym} 80 220 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 120 250 0 1 {name=l27 lab=emitter}
C {lab_pin.sym} 120 220 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 220 0 0 {name=QA8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 190 0 1 {name=l29 lab=collector_a}
C {lab_pin.sym} 340 220 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 380 250 0 1 {name=l31 lab=emitter}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 220 0 0 {name=QA9
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 190 0 1 {name=l33 lab=collector_a}
C {lab_pin.sym} 600 220 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 640 250 0 1 {name=l35 lab=emitter}
C {lab_pin.sym} 640 220 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 220 0 0 {name=QA10
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 190 0 1 {name=l37 lab=collector_a}
C {lab_pin.sym} 860 220 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 900 250 0 1 {name=l39 lab=emitter}
C {lab_pin.sym} 900 220 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 220 0 0 {name=QA11
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 190 0 1 {name=l41 lab=collector_a}
C {lab_pin.sym} 1120 220 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 1160 250 0 1 {name=l43 lab=emitter}
C {lab_pin.sym} 1160 220 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 220 0 0 {name=QA12
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 190 0 1 {name=l45 lab=collector_a}
C {lab_pin.sym} 1380 220 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 1420 250 0 1 {name=l47 lab=emitter}
C {lab_pin.sym} 1420 220 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 440 0 0 {name=QA13
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 410 0 1 {name=l49 lab=collector_a}
C {lab_pin.sym} 80 440 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 120 470 0 1 {name=l51 lab=emitter}
C {lab_pin.sym} 120 440 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 440 0 0 {name=QA14
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 410 0 1 {name=l53 lab=collector_a}
C {lab_pin.sym} 340 440 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 380 470 0 1 {name=l55 lab=emitter}
C {lab_pin.sym} 380 440 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 440 0 0 {name=QA15
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 410 0 1 {name=l57 lab=collector_a}
C {lab_pin.sym} 600 440 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 640 470 0 1 {name=l59 lab=emitter}
C {lab_pin.sym} 640 440 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 440 0 0 {name=QA16
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 410 0 1 {name=l61 lab=collector_a}
C {lab_pin.sym} 860 440 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 900 470 0 1 {name=l63 lab=emitter}
C {lab_pin.sym} 900 440 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 440 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 410 0 1 {name=l65 lab=collector_b}
C {lab_pin.sym} 1120 440 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 1160 470 0 1 {name=l67 lab=emitter}
C {lab_pin.sym} 1160 440 0 1 {name=l68 lab=gnd}
T {16 units a side} 1170 480 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1400 440 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 410 0 1 {name=l69 lab=collector_b}
C {lab_pin.sym} 1380 440 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 1420 470 0 1 {name=l71 lab=emitter}
C {lab_pin.sym} 1420 440 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 660 0 0 {name=QB3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 630 0 1 {name=l73 lab=collector_b}
C {lab_pin.sym} 80 660 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 120 690 0 1 {name=l75 lab=emitter}
C {lab_pin.sym} 120 660 0 1 {name=l76 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 660 0 0 {name=QB4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 630 0 1 {name=l77 lab=collector_b}
C {lab_pin.sym} 340 660 0 0 {name=l78 lab=inn}
C {lab_pin.sym} 380 690 0 1 {name=l79 lab=emitter}
C {lab_pin.sym} 380 660 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 660 0 0 {name=QB5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 630 0 1 {name=l81 lab=collector_b}
C {lab_pin.sym} 600 660 0 0 {name=l82 lab=inn}
C {lab_pin.sym} 640 690 0 1 {name=l83 lab=emitter}
C {lab_pin.sym} 640 660 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 660 0 0 {name=QB6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 630 0 1 {name=l85 lab=collector_b}
C {lab_pin.sym} 860 660 0 0 {name=l86 lab=inn}
C {lab_pin.sym} 900 690 0 1 {name=l87 lab=emitter}
C {lab_pin.sym} 900 660 0 1 {name=l88 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 660 0 0 {name=QB7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 630 0 1 {name=l89 lab=collector_b}
C {lab_pin.sym} 1120 660 0 0 {name=l90 lab=inn}
C {lab_pin.sym} 1160 690 0 1 {name=l91 lab=emitter}
C {lab_pin.sym} 1160 660 0 1 {name=l92 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 660 0 0 {name=QB8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 630 0 1 {name=l93 lab=collector_b}
C {lab_pin.sym} 1380 660 0 0 {name=l94 lab=inn}
C {lab_pin.sym} 1420 690 0 1 {name=l95 lab=emitter}
C {lab_pin.sym} 1420 660 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 880 0 0 {name=QB9
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 850 0 1 {name=l97 lab=collector_b}
C {lab_pin.sym} 80 880 0 0 {name=l98 lab=inn}
C {lab_pin.sym} 120 910 0 1 {name=l99 lab=emitter}
C {lab_pin.sym} 120 880 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 880 0 0 {name=QB10
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 850 0 1 {name=l101 lab=collector_b}
C {lab_pin.sym} 340 880 0 0 {name=l102 lab=inn}
C {lab_pin.sym} 380 910 0 1 {name=l103 lab=emitter}
C {lab_pin.sym} 380 880 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 880 0 0 {name=QB11
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 850 0 1 {name=l105 lab=collector_b}
C {lab_pin.sym} 600 880 0 0 {name=l106 lab=inn}
C {lab_pin.sym} 640 910 0 1 {name=l107 lab=emitter}
C {lab_pin.sym} 640 880 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 880 0 0 {name=QB12
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 850 0 1 {name=l109 lab=collector_b}
C {lab_pin.sym} 860 880 0 0 {name=l110 lab=inn}
C {lab_pin.sym} 900 910 0 1 {name=l111 lab=emitter}
C {lab_pin.sym} 900 880 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 880 0 0 {name=QB13
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 850 0 1 {name=l113 lab=collector_b}
C {lab_pin.sym} 1120 880 0 0 {name=l114 lab=inn}
C {lab_pin.sym} 1160 910 0 1 {name=l115 lab=emitter}
C {lab_pin.sym} 1160 880 0 1 {name=l116 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 880 0 0 {name=QB14
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 850 0 1 {name=l117 lab=collector_b}
C {lab_pin.sym} 1380 880 0 0 {name=l118 lab=inn}
C {lab_pin.sym} 1420 910 0 1 {name=l119 lab=emitter}
C {lab_pin.sym} 1420 880 0 1 {name=l120 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 1100 0 0 {name=QB15
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 1070 0 1 {name=l121 lab=collector_b}
C {lab_pin.sym} 80 1100 0 0 {name=l122 lab=inn}
C {lab_pin.sym} 120 1130 0 1 {name=l123 lab=emitter}
C {lab_pin.sym} 120 1100 0 1 {name=l124 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 1100 0 0 {name=QB16
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 1070 0 1 {name=l125 lab=collector_b}
C {lab_pin.sym} 340 1100 0 0 {name=l126 lab=inn}
C {lab_pin.sym} 380 1130 0 1 {name=l127 lab=emitter}
C {lab_pin.sym} 380 1100 0 1 {name=l128 lab=gnd}
C {sg13g2_pr/rppd.sym} 620 1100 0 0 {name=RA
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=2u
l=45.9u
}
C {lab_pin.sym} 620 1070 0 0 {name=l129 lab=vcc}
C {lab_pin.sym} 620 1130 0 0 {name=l130 lab=collector_a}
T {6k, 0.45 V drop, gain 17} 650 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 880 1100 0 0 {name=RB
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=2u
l=45.9u
}
C {lab_pin.sym} 880 1070 0 0 {name=l131 lab=vcc}
C {lab_pin.sym} 880 1130 0 0 {name=l132 lab=collector_b}
T {6k, 0.45 V drop, gain 17} 910 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1100 0 0 {name=MT
model=sg13_lv_nmos
spiceprefix=X
ng=3
m=1
w=12u
l=1u
}
C {lab_pin.sym} 1160 1070 0 1 {name=l133 lab=emitter}
C {lab_pin.sym} 1120 1100 0 0 {name=l134 lab=ntail}
C {lab_pin.sym} 1160 1130 0 1 {name=l135 lab=tail_source}
C {lab_pin.sym} 1160 1100 0 1 {name=l136 lab=gnd}
T {three tail units, 0.15 mA} 1170 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=ME
model=sg13_lv_nmos
spiceprefix=X
ng=2
m=1
w=10u
l=0.13u
}
C {lab_pin.sym} 1420 1070 0 1 {name=l137 lab=tail_source}
C {lab_pin.sym} 1380 1100 0 0 {name=l138 lab=comp_en}
C {lab_pin.sym} 1420 1130 0 1 {name=l139 lab=gnd}
C {lab_pin.sym} 1420 1100 0 1 {name=l140 lab=gnd}
T {enable, 7 mV drop, stacks with MT when off} 1430 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1320 0 0 {name=MCK
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {lab_pin.sym} 120 1290 0 1 {name=l141 lab=latch_tail}
C {lab_pin.sym} 80 1320 0 0 {name=l142 lab=strobe}
C {lab_pin.sym} 120 1350 0 1 {name=l143 lab=gnd}
C {lab_pin.sym} 120 1320 0 1 {name=l144 lab=gnd}
T {latch clock, small for low PD leakage} 130 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1320 0 0 {name=MIA
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=1u
}
C {lab_pin.sym} 380 1290 0 1 {name=l145 lab=node_a}
C {lab_pin.sym} 340 1320 0 0 {name=l146 lab=collector_a}
C {lab_pin.sym} 380 1350 0 1 {name=l147 lab=latch_tail}
C {lab_pin.sym} 380 1320 0 1 {name=l148 lab=gnd}
T {latch input pair, large for low offset} 390 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1320 0 0 {name=MIB
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=8u
l=1u
}
C {lab_pin.sym} 640 1290 0 1 {name=l149 lab=node_b}
C {lab_pin.sym} 600 1320 0 0 {name=l150 lab=collector_b}
C {lab_pin.sym} 640 1350 0 1 {name=l151 lab=latch_tail}
C {lab_pin.sym} 640 1320 0 1 {name=l152 lab=gnd}
T {latch input pair, large for low offset} 650 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1320 0 0 {name=MNA
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.5u
}
C {lab_pin.sym} 900 1290 0 1 {name=l153 lab=latch_a}
C {lab_pin.sym} 860 1320 0 0 {name=l154 lab=latch_b}
C {lab_pin.sym} 900 1350 0 1 {name=l155 lab=node_a}
C {lab_pin.sym} 900 1320 0 1 {name=l156 lab=gnd}
T {cross-coupled, l=0.5u for matching} 910 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1320 0 0 {name=MNB
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.5u
}
C {lab_pin.sym} 1160 1290 0 1 {name=l157 lab=latch_b}
C {lab_pin.sym} 1120 1320 0 0 {name=l158 lab=latch_a}
C {lab_pin.sym} 1160 1350 0 1 {name=l159 lab=node_b}
C {lab_pin.sym} 1160 1320 0 1 {name=l160 lab=gnd}
T {cross-coupled, l=0.5u for matching} 1170 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1320 0 0 {name=MPA
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.5u
}
C {lab_pin.sym} 1420 1290 0 1 {name=l161 lab=vcc}
C {lab_pin.sym} 1380 1320 0 0 {name=l162 lab=latch_b}
C {lab_pin.sym} 1420 1350 0 1 {name=l163 lab=latch_a}
C {lab_pin.sym} 1420 1320 0 1 {name=l164 lab=vcc}
T {cross-coupled, l=0.5u for matching} 1430 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1540 0 0 {name=MPB
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.5u
}
C {lab_pin.sym} 120 1510 0 1 {name=l165 lab=vcc}
C {lab_pin.sym} 80 1540 0 0 {name=l166 lab=latch_a}
C {lab_pin.sym} 120 1570 0 1 {name=l167 lab=latch_b}
C {lab_pin.sym} 120 1540 0 1 {name=l168 lab=vcc}
T {cross-coupled, l=0.5u for matching} 130 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1540 0 0 {name=RSA
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 380 1510 0 1 {name=l169 lab=vcc}
C {lab_pin.sym} 340 1540 0 0 {name=l170 lab=strobe}
C {lab_pin.sym} 380 1570 0 1 {name=l171 lab=latch_a}
C {lab_pin.sym} 380 1540 0 1 {name=l172 lab=vcc}
T {reset, minimum} 390 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1540 0 0 {name=RSB
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 640 1510 0 1 {name=l173 lab=vcc}
C {lab_pin.sym} 600 1540 0 0 {name=l174 lab=strobe}
C {lab_pin.sym} 640 1570 0 1 {name=l175 lab=latch_b}
C {lab_pin.sym} 640 1540 0 1 {name=l176 lab=vcc}
T {reset, minimum} 650 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1540 0 0 {name=RXA
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 900 1510 0 1 {name=l177 lab=vcc}
C {lab_pin.sym} 860 1540 0 0 {name=l178 lab=strobe}
C {lab_pin.sym} 900 1570 0 1 {name=l179 lab=node_a}
C {lab_pin.sym} 900 1540 0 1 {name=l180 lab=vcc}
T {reset, minimum} 910 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1540 0 0 {name=RXB
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 1160 1510 0 1 {name=l181 lab=vcc}
C {lab_pin.sym} 1120 1540 0 0 {name=l182 lab=strobe}
C {lab_pin.sym} 1160 1570 0 1 {name=l183 lab=node_b}
C {lab_pin.sym} 1160 1540 0 1 {name=l184 lab=vcc}
T {reset, minimum} 1170 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1540 0 0 {name=BAP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 1420 1510 0 1 {name=l185 lab=vcc}
C {lab_pin.sym} 1380 1540 0 0 {name=l186 lab=latch_a}
C {lab_pin.sym} 1420 1570 0 1 {name=l187 lab=decide_a}
C {lab_pin.sym} 1420 1540 0 1 {name=l188 lab=vcc}
T {weak pMOS, threshold below the dip before regeneration} 1430 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1760 0 0 {name=BAN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 120 1730 0 1 {name=l189 lab=decide_a}
C {lab_pin.sym} 80 1760 0 0 {name=l190 lab=latch_a}
C {lab_pin.sym} 120 1790 0 1 {name=l191 lab=gnd}
C {lab_pin.sym} 120 1760 0 1 {name=l192 lab=gnd}
T {equal loads on both latch outputs} 130 1800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1760 0 0 {name=BBP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 380 1730 0 1 {name=l193 lab=vcc}
C {lab_pin.sym} 340 1760 0 0 {name=l194 lab=latch_b}
C {lab_pin.sym} 380 1790 0 1 {name=l195 lab=decide_b}
C {lab_pin.sym} 380 1760 0 1 {name=l196 lab=vcc}
T {weak pMOS, threshold below the dip before regeneration} 390 1800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1760 0 0 {name=BBN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 640 1730 0 1 {name=l197 lab=decide_b}
C {lab_pin.sym} 600 1760 0 0 {name=l198 lab=latch_b}
C {lab_pin.sym} 640 1790 0 1 {name=l199 lab=gnd}
C {lab_pin.sym} 640 1760 0 1 {name=l200 lab=gnd}
T {equal loads on both latch outputs} 650 1800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1760 0 0 {name=NAN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 900 1730 0 1 {name=l201 lab=held}
C {lab_pin.sym} 860 1760 0 0 {name=l202 lab=decide_a}
C {lab_pin.sym} 900 1790 0 1 {name=l203 lab=gnd}
C {lab_pin.sym} 900 1760 0 1 {name=l204 lab=gnd}
T {NOR set-reset latch, holds the decision through reset} 910 1800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1760 0 0 {name=NBN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 1160 1730 0 1 {name=l205 lab=held}
C {lab_pin.sym} 1120 1760 0 0 {name=l206 lab=held_n}
C {lab_pin.sym} 1160 1790 0 1 {name=l207 lab=gnd}
C {lab_pin.sym} 1160 1760 0 1 {name=l208 lab=gnd}
T {NOR latch, minimum} 1170 1800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1760 0 0 {name=NAP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 1420 1730 0 1 {name=l209 lab=nor_c}
C {lab_pin.sym} 1380 1760 0 0 {name=l210 lab=decide_a}
C {lab_pin.sym} 1420 1790 0 1 {name=l211 lab=nor_a}
C {lab_pin.sym} 1420 1760 0 1 {name=l212 lab=vcc}
T {NOR latch, series pMOS} 1430 1800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1980 0 0 {name=NBP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 120 1950 0 1 {name=l213 lab=nor_a}
C {lab_pin.sym} 80 1980 0 0 {name=l214 lab=held_n}
C {lab_pin.sym} 120 2010 0 1 {name=l215 lab=held}
C {lab_pin.sym} 120 1980 0 1 {name=l216 lab=vcc}
T {NOR latch, series pMOS} 130 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1980 0 0 {name=NCN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 380 1950 0 1 {name=l217 lab=held_n}
C {lab_pin.sym} 340 1980 0 0 {name=l218 lab=decide_b}
C {lab_pin.sym} 380 2010 0 1 {name=l219 lab=gnd}
C {lab_pin.sym} 380 1980 0 1 {name=l220 lab=gnd}
T {NOR latch, minimum} 390 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1980 0 0 {name=NDN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 640 1950 0 1 {name=l221 lab=held_n}
C {lab_pin.sym} 600 1980 0 0 {name=l222 lab=held}
C {lab_pin.sym} 640 2010 0 1 {name=l223 lab=gnd}
C {lab_pin.sym} 640 1980 0 1 {name=l224 lab=gnd}
T {NOR latch, minimum} 650 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1980 0 0 {name=NCP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 900 1950 0 1 {name=l225 lab=vcc}
C {lab_pin.sym} 860 1980 0 0 {name=l226 lab=decide_b}
C {lab_pin.sym} 900 2010 0 1 {name=l227 lab=nor_b}
C {lab_pin.sym} 900 1980 0 1 {name=l228 lab=vcc}
T {NOR latch, series pMOS} 910 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1980 0 0 {name=NDP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 1160 1950 0 1 {name=l229 lab=nor_b}
C {lab_pin.sym} 1120 1980 0 0 {name=l230 lab=held}
C {lab_pin.sym} 1160 2010 0 1 {name=l231 lab=held_n}
C {lab_pin.sym} 1160 1980 0 1 {name=l232 lab=vcc}
T {NOR latch, series pMOS} 1170 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1980 0 0 {name=OP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 1420 1950 0 1 {name=l233 lab=vcc}
C {lab_pin.sym} 1380 1980 0 0 {name=l234 lab=held_n}
C {lab_pin.sym} 1420 2010 0 1 {name=l235 lab=comp}
C {lab_pin.sym} 1420 1980 0 1 {name=l236 lab=vcc}
T {output inverter, drives one buffer input} 1430 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2200 0 0 {name=ON
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 120 2170 0 1 {name=l237 lab=comp}
C {lab_pin.sym} 80 2200 0 0 {name=l238 lab=held_n}
C {lab_pin.sym} 120 2230 0 1 {name=l239 lab=gnd}
C {lab_pin.sym} 120 2200 0 1 {name=l240 lab=gnd}
T {output inverter} 130 2240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2200 0 0 {name=NEP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 380 2170 0 1 {name=l241 lab=vcc}
C {lab_pin.sym} 340 2200 0 0 {name=l242 lab=clear}
C {lab_pin.sym} 380 2230 0 1 {name=l243 lab=nor_c}
C {lab_pin.sym} 380 2200 0 1 {name=l244 lab=vcc}
T {NOR latch, third input clears held while comp_en is low} 390 2240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2200 0 0 {name=NEN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 640 2170 0 1 {name=l245 lab=held}
C {lab_pin.sym} 600 2200 0 0 {name=l246 lab=clear}
C {lab_pin.sym} 640 2230 0 1 {name=l247 lab=gnd}
C {lab_pin.sym} 640 2200 0 1 {name=l248 lab=gnd}
T {asleep the latch rests with comp low, never at its balance point} 650 2240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2200 0 0 {name=CLP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 900 2170 0 1 {name=l249 lab=vcc}
C {lab_pin.sym} 860 2200 0 0 {name=l250 lab=comp_en}
C {lab_pin.sym} 900 2230 0 1 {name=l251 lab=clear}
C {lab_pin.sym} 900 2200 0 1 {name=l252 lab=vcc}
T {inverter of comp_en} 910 2240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2200 0 0 {name=CLN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 1160 2170 0 1 {name=l253 lab=clear}
C {lab_pin.sym} 1120 2200 0 0 {name=l254 lab=comp_en}
C {lab_pin.sym} 1160 2230 0 1 {name=l255 lab=gnd}
C {lab_pin.sym} 1160 2200 0 1 {name=l256 lab=gnd}
T {inverter of comp_en} 1170 2240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1100 0 0 {name=CKA
model=cap_cmim
spiceprefix=X
m=1
w=11.5u
l=11.5u
}
C {lab_pin.sym} 1700 1070 0 0 {name=l257 lab=collector_a}
C {lab_pin.sym} 1700 1130 0 0 {name=l258 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1900 1100 0 0 {name=CKB
model=cap_cmim
spiceprefix=X
m=1
w=11.5u
l=11.5u
}
C {lab_pin.sym} 1900 1070 0 0 {name=l259 lab=collector_b}
C {lab_pin.sym} 1900 1130 0 0 {name=l260 lab=vcc}
T {200 fF each: the latch inputs' channel charge kicks the collectors 0.6 V above vcc when the strobe falls} 1680 1160 0 0 0.18 0.18 {}

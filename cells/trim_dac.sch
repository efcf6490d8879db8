v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ntail}
C {ipin.sym} -200 120 0 0 {name=p4 lab=b0}
C {ipin.sym} -200 160 0 0 {name=p5 lab=b1}
C {ipin.sym} -200 200 0 0 {name=p6 lab=b2}
C {ipin.sym} -200 240 0 0 {name=p7 lab=b3}
C {ipin.sym} -200 280 0 0 {name=p8 lab=b4}
C {ipin.sym} -200 320 0 0 {name=p9 lab=half}
C {opin.sym} -200 360 0 0 {name=p10 lab=outp}
C {opin.sym} -200 400 0 0 {name=p11 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=DU
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.15u
l=20u
}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=gnd}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=idle}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vcc}
T {weak pull-up, 0.5 uA} 130 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=DDA
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.5u
}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=idle}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ntail}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=detect}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=gnd}
T {stacked, idle is high only while ntail is at gnd} 390 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=DDB
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.5u
}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=detect}
C {lab_pin.sym} 600 0 0 0 {name=l10 lab=ntail}
C {lab_pin.sym} 640 30 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 640 0 0 1 {name=l12 lab=gnd}
T {stacked for low PD leakage} 650 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=EP
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.5u
}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 860 0 0 0 {name=l14 lab=idle}
C {lab_pin.sym} 900 30 0 1 {name=l15 lab=enable}
C {lab_pin.sym} 900 0 0 1 {name=l16 lab=vcc}
T {inverter, l=0.5u for low PD leakage} 910 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=EN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 1160 -30 0 1 {name=l17 lab=enable}
C {lab_pin.sym} 1120 0 0 0 {name=l18 lab=idle}
C {lab_pin.sym} 1160 30 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 1160 0 0 1 {name=l20 lab=gnd}
T {inverter, minimum} 1170 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=ES
model=sg13_lv_nmos
spiceprefix=X
ng=2
m=1
w=10u
l=0.13u
}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=common}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=enable}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=gnd}
T {source switch, 8 mV at 0.18 mA, stacks the units in PD} 1430 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=U0
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.83u
l=2u
}
C {lab_pin.sym} 120 190 0 1 {name=l25 lab=cell0}
C {lab_pin.sym} 80 220 0 0 {name=l26 lab=ntail}
C {lab_pin.sym} 120 250 0 1 {name=l27 lab=common}
C {lab_pin.sym} 120 220 0 1 {name=l28 lab=gnd}
T {unit 5.5 uA, l=2u for matching} 130 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 220 0 0 {name=IA0
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.5u
}
C {lab_pin.sym} 380 190 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 340 220 0 0 {name=l30 lab=b0}
C {lab_pin.sym} 380 250 0 1 {name=l31 lab=b0_inv}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=vcc}
T {inverter, l=0.5u for low PD leakage} 390 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=IB0
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 640 190 0 1 {name=l33 lab=b0_inv}
C {lab_pin.sym} 600 220 0 0 {name=l34 lab=b0}
C {lab_pin.sym} 640 250 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 640 220 0 1 {name=l36 lab=gnd}
T {inverter, minimum} 650 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 220 0 0 {name=SP0
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 900 190 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 860 220 0 0 {name=l38 lab=b0}
C {lab_pin.sym} 900 250 0 1 {name=l39 lab=cell0}
C {lab_pin.sym} 900 220 0 1 {name=l40 lab=gnd}
T {steering pair, width follows the bit current} 910 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 220 0 0 {name=SN0
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 1160 190 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 1120 220 0 0 {name=l42 lab=b0_inv}
C {lab_pin.sym} 1160 250 0 1 {name=l43 lab=cell0}
C {lab_pin.sym} 1160 220 0 1 {name=l44 lab=gnd}
T {steering pair, width follows the bit current} 1170 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 220 0 0 {name=U1
model=sg13_lv_nmos
spiceprefix=X
ng=2
m=1
w=1.66u
l=2u
}
C {lab_pin.sym} 1420 190 0 1 {name=l45 lab=cell1}
C {lab_pin.sym} 1380 220 0 0 {name=l46 lab=ntail}
C {lab_pin.sym} 1420 250 0 1 {name=l47 lab=common}
C {lab_pin.sym} 1420 220 0 1 {name=l48 lab=gnd}
T {2 units as fingers of one device} 1430 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=IA1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.5u
}
C {lab_pin.sym} 120 410 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} 80 440 0 0 {name=l50 lab=b1}
C {lab_pin.sym} 120 470 0 1 {name=l51 lab=b1_inv}
C {lab_pin.sym} 120 440 0 1 {name=l52 lab=vcc}
T {inverter, l=0.5u for low PD leakage} 130 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 440 0 0 {name=IB1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 380 410 0 1 {name=l53 lab=b1_inv}
C {lab_pin.sym} 340 440 0 0 {name=l54 lab=b1}
C {lab_pin.sym} 380 470 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 380 440 0 1 {name=l56 lab=gnd}
T {inverter, minimum} 390 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 440 0 0 {name=SP1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 640 410 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 600 440 0 0 {name=l58 lab=b1}
C {lab_pin.sym} 640 470 0 1 {name=l59 lab=cell1}
C {lab_pin.sym} 640 440 0 1 {name=l60 lab=gnd}
T {steering pair, width follows the bit current} 650 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 440 0 0 {name=SN1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 900 410 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 860 440 0 0 {name=l62 lab=b1_inv}
C {lab_pin.sym} 900 470 0 1 {name=l63 lab=cell1}
C {lab_pin.sym} 900 440 0 1 {name=l64 lab=gnd}
T {steering pair, width follows the bit current} 910 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 440 0 0 {name=U2
model=sg13_lv_nmos
spiceprefix=X
ng=4
m=1
w=3.32u
l=2u
}
C {lab_pin.sym} 1160 410 0 1 {name=l65 lab=cell2}
C {lab_pin.sym} 1120 440 0 0 {name=l66 lab=ntail}
C {lab_pin.sym} 1160 470 0 1 {name=l67 lab=common}
C {lab_pin.sym} 1160 440 0 1 {name=l68 lab=gnd}
T {4 units as fingers of one device} 1170 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 440 0 0 {name=IA2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.5u
}
C {lab_pin.sym} 1420 410 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} 1380 440 0 0 {name=l70 lab=b2}
C {lab_pin.sym} 1420 470 0 1 {name=l71 lab=b2_inv}
C {lab_pin.sym} 1420 440 0 1 {name=l72 lab=vcc}
T {inverter, l=0.5u for low PD leakage} 1430 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=IB2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 120 630 0 1 {name=l73 lab=b2_inv}
C {lab_pin.sym} 80 660 0 0 {name=l74 lab=b2}
C {lab_pin.sym} 120 690 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 120 660 0 1 {name=l76 lab=gnd}
T {inverter, minimum} 130 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 660 0 0 {name=SP2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 380 630 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 340 660 0 0 {name=l78 lab=b2}
C {lab_pin.sym} 380 690 0 1 {name=l79 lab=cell2}
C {lab_pin.sym} 380 660 0 1 {name=l80 lab=gnd}
T {steering pair, width follows the bit current} 390 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 660 0 0 {name=SN2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 640 630 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 600 660 0 0 {name=l82 lab=b2_inv}
C {lab_pin.sym} 640 690 0 1 {name=l83 lab=cell2}
C {lab_pin.sym} 640 660 0 1 {name=l84 lab=gnd}
T {steering pair, width follows the bit current} 650 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 660 0 0 {name=U3
model=sg13_lv_nmos
spiceprefix=X
ng=8
m=1
w=6.64u
l=2u
}
C {lab_pin.sym} 900 630 0 1 {name=l85 lab=cell3}
C {lab_pin.sym} 860 660 0 0 {name=l86 lab=ntail}
C {lab_pin.sym} 900 690 0 1 {name=l87 lab=common}
C {lab_pin.sym} 900 660 0 1 {name=l88 lab=gnd}
T {8 units as fingers of one device} 910 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 660 0 0 {name=IA3
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.5u
}
C {lab_pin.sym} 1160 630 0 1 {name=l89 lab=vcc}
C {lab_pin.sym} 1120 660 0 0 {name=l90 lab=b3}
C {lab_pin.sym} 1160 690 0 1 {name=l91 lab=b3_inv}
C {lab_pin.sym} 1160 660 0 1 {name=l92 lab=vcc}
T {inverter, l=0.5u for low PD leakage} 1170 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=IB3
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 1420 630 0 1 {name=l93 lab=b3_inv}
C {lab_pin.sym} 1380 660 0 0 {name=l94 lab=b3}
C {lab_pin.sym} 1420 690 0 1 {name=l95 lab=gnd}
C {lab_pin.sym} 1420 660 0 1 {name=l96 lab=gnd}
T {inverter, minimum} 1430 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=SP3
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {lab_pin.sym} 120 850 0 1 {name=l97 lab=outp}
C {lab_pin.sym} 80 880 0 0 {name=l98 lab=b3}
C {lab_pin.sym} 120 910 0 1 {name=l99 lab=cell3}
C {lab_pin.sym} 120 880 0 1 {name=l100 lab=gnd}
T {steering pair, width follows the bit current} 130 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 880 0 0 {name=SN3
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {lab_pin.sym} 380 850 0 1 {name=l101 lab=outn}
C {lab_pin.sym} 340 880 0 0 {name=l102 lab=b3_inv}
C {lab_pin.sym} 380 910 0 1 {name=l103 lab=cell3}
C {lab_pin.sym} 380 880 0 1 {name=l104 lab=gnd}
T {steering pair, width follows the bit current} 390 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 880 0 0 {name=U4
model=sg13_lv_nmos
spiceprefix=X
ng=16
m=1
w=13.28u
l=2u
}
C {lab_pin.sym} 640 850 0 1 {name=l105 lab=cell4}
C {lab_pin.sym} 600 880 0 0 {name=l106 lab=ntail}
C {lab_pin.sym} 640 910 0 1 {name=l107 lab=common}
C {lab_pin.sym} 640 880 0 1 {name=l108 lab=gnd}
T {16 units as fingers of one device} 650 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 880 0 0 {name=IA4
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.5u
}
C {lab_pin.sym} 900 850 0 1 {name=l109 lab=vcc}
C {lab_pin.sym} 860 880 0 0 {name=l110 lab=b4}
C {lab_pin.sym} 900 910 0 1 {name=l111 lab=b4_inv}
C {lab_pin.sym} 900 880 0 1 {name=l112 lab=vcc}
T {inverter, l=0.5u for low PD leakage} 910 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 880 0 0 {name=IB4
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 1160 850 0 1 {name=l113 lab=b4_inv}
C {lab_pin.sym} 1120 880 0 0 {name=l114 lab=b4}
C {lab_pin.sym} 1160 910 0 1 {name=l115 lab=gnd}
C {lab_pin.sym} 1160 880 0 1 {name=l116 lab=gnd}
T {inverter, minimum} 1170 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 880 0 0 {name=SP4
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.13u
}
C {lab_pin.sym} 1420 850 0 1 {name=l117 lab=outp}
C {lab_pin.sym} 1380 880 0 0 {name=l118 lab=b4}
C {lab_pin.sym} 1420 910 0 1 {name=l119 lab=cell4}
C {lab_pin.sym} 1420 880 0 1 {name=l120 lab=gnd}
T {steering pair, width follows the bit current} 1430 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=SN4
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.13u
}
C {lab_pin.sym} 120 1070 0 1 {name=l121 lab=outn}
C {lab_pin.sym} 80 1100 0 0 {name=l122 lab=b4_inv}
C {lab_pin.sym} 120 1130 0 1 {name=l123 lab=cell4}
C {lab_pin.sym} 120 1100 0 1 {name=l124 lab=gnd}
T {steering pair, width follows the bit current} 130 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=UH
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.83u
l=2u
}
C {lab_pin.sym} 380 1070 0 1 {name=l125 lab=cell_half}
C {lab_pin.sym} 340 1100 0 0 {name=l126 lab=ntail}
C {lab_pin.sym} 380 1130 0 1 {name=l127 lab=common}
C {lab_pin.sym} 380 1100 0 1 {name=l128 lab=gnd}
T {half-LSB cell, one unit} 390 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1100 0 0 {name=IAH
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.6u
l=0.5u
}
C {lab_pin.sym} 640 1070 0 1 {name=l129 lab=vcc}
C {lab_pin.sym} 600 1100 0 0 {name=l130 lab=half}
C {lab_pin.sym} 640 1130 0 1 {name=l131 lab=half_inv}
C {lab_pin.sym} 640 1100 0 1 {name=l132 lab=vcc}
T {inverter, l=0.5u for low PD leakage} 650 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1100 0 0 {name=IBH
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.3u
l=0.13u
}
C {lab_pin.sym} 900 1070 0 1 {name=l133 lab=half_inv}
C {lab_pin.sym} 860 1100 0 0 {name=l134 lab=half}
C {lab_pin.sym} 900 1130 0 1 {name=l135 lab=gnd}
C {lab_pin.sym} 900 1100 0 1 {name=l136 lab=gnd}
T {inverter, minimum} 910 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1100 0 0 {name=SHN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 1160 1070 0 1 {name=l137 lab=outn}
C {lab_pin.sym} 1120 1100 0 0 {name=l138 lab=half}
C {lab_pin.sym} 1160 1130 0 1 {name=l139 lab=cell_half}
C {lab_pin.sym} 1160 1100 0 1 {name=l140 lab=gnd}
T {into outn during the search, as bit 0} 1170 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=SHV
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 1420 1070 0 1 {name=l141 lab=vcc}
C {lab_pin.sym} 1380 1100 0 0 {name=l142 lab=half_inv}
C {lab_pin.sym} 1420 1130 0 1 {name=l143 lab=cell_half}
C {lab_pin.sym} 1420 1100 0 1 {name=l144 lab=gnd}
T {into vcc otherwise, as bit 0} 1430 1140 0 0 0.18 0.18 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 80 0 0 {name=p3 lab=pd}
C {opin.sym} -200 120 0 0 {name=p4 lab=ntail}
C {opin.sym} -200 160 0 0 {name=p5 lab=vb_pair}
C {opin.sym} -200 200 0 0 {name=p6 lab=vb_quad}
C {opin.sym} -200 240 0 0 {name=p7 lab=sense}
C {ipin.sym} -200 280 0 0 {name=p8 lab=loop_in}
T {loop break for the stability bench, joined at the level above} -160 280 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MI1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.5u
}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=awake}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vcc}
T {pd inverter, l=0.5u for low PD leakage} 130 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MI2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=awake}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=gnd}
T {drives switch gates only} 390 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M1
model=sg13_lv_pmos
spiceprefix=X
ng=4
m=1
w=20u
l=1u
}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 600 0 0 0 {name=l10 lab=ptat_gate}
C {lab_pin.sym} 640 30 0 1 {name=l11 lab=feed}
C {lab_pin.sym} 640 0 0 1 {name=l12 lab=vcc}
T {10 uA, 5u fingers, 0.14 V overdrive} 650 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=M2
model=sg13_lv_pmos
spiceprefix=X
ng=4
m=1
w=20u
l=1u
}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 860 0 0 0 {name=l14 lab=ptat_gate}
C {lab_pin.sym} 900 30 0 1 {name=l15 lab=ptat_gate}
C {lab_pin.sym} 900 0 0 1 {name=l16 lab=vcc}
T {mirror diode, same as M1} 910 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=S1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.13u
}
C {lab_pin.sym} 1160 -30 0 1 {name=l17 lab=feed}
C {lab_pin.sym} 1120 0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 1160 30 0 1 {name=l19 lab=sense}
C {lab_pin.sym} 1160 0 0 1 {name=l20 lab=vcc}
T {series switch, 30 mV at 10 uA} 1170 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=S2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.5u
}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=ptat_gate}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=q2_collector}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=vcc}
T {series switch, l=0.5u for low PD leakage} 1430 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 100 220 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 190 0 1 {name=l25 lab=sense}
C {lab_pin.sym} 80 220 0 0 {name=l26 lab=base}
C {lab_pin.sym} 120 250 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 120 220 0 1 {name=l28 lab=gnd}
T {one unit} 130 260 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 360 220 0 0 {name=Q21
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 190 0 1 {name=l29 lab=q2_collector}
C {lab_pin.sym} 340 220 0 0 {name=l30 lab=base}
C {lab_pin.sym} 380 250 0 1 {name=l31 lab=q2_emitter}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=gnd}
T {eight units, VT ln8 across R1} 390 260 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 620 220 0 0 {name=Q22
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 190 0 1 {name=l33 lab=q2_collector}
C {lab_pin.sym} 600 220 0 0 {name=l34 lab=base}
C {lab_pin.sym} 640 250 0 1 {name=l35 lab=q2_emitter}
C {lab_pin.sym} 640 220 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 220 0 0 {name=Q23
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 190 0 1 {name=l37 lab=q2_collector}
C {lab_pin.sym} 860 220 0 0 {name=l38 lab=base}
C {lab_pin.sym} 900 250 0 1 {name=l39 lab=q2_emitter}
C {lab_pin.sym} 900 220 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 220 0 0 {name=Q24
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 190 0 1 {name=l41 lab=q2_collector}
C {lab_pin.sym} 1120 220 0 0 {name=l42 lab=base}
C {lab_pin.sym} 1160 250 0 1 {name=l43 lab=q2_emitter}
C {lab_pin.sym} 1160 220 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 220 0 0 {name=Q25
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 190 0 1 {name=l45 lab=q2_collector}
C {lab_pin.sym} 1380 220 0 0 {name=l46 lab=base}
C {lab_pin.sym} 1420 250 0 1 {name=l47 lab=q2_emitter}
C {lab_pin.sym} 1420 220 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 440 0 0 {name=Q26
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 410 0 1 {name=l49 lab=q2_collector}
C {lab_pin.sym} 80 440 0 0 {name=l50 lab=base}
C {lab_pin.sym} 120 470 0 1 {name=l51 lab=q2_emitter}
C {lab_pin.sym} 120 440 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 440 0 0 {name=Q27
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 410 0 1 {name=l53 lab=q2_collector}
C {lab_pin.sym} 340 440 0 0 {name=l54 lab=base}
C {lab_pin.sym} 380 470 0 1 {name=l55 lab=q2_emitter}
C {lab_pin.sym} 380 440 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 440 0 0 {name=Q28
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 410 0 1 {name=l57 lab=q2_collector}
C {lab_pin.sym} 600 440 0 0 {name=l58 lab=base}
C {lab_pin.sym} 640 470 0 1 {name=l59 lab=q2_emitter}
C {lab_pin.sym} 640 440 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/rppd.sym} 880 440 0 0 {name=R1
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=20.5u
}
C {lab_pin.sym} 880 410 0 0 {name=l61 lab=q2_emitter}
C {lab_pin.sym} 880 470 0 0 {name=l62 lab=gnd}
T {5.4k, 10 uA PTAT} 910 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1140 440 0 0 {name=R2
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=0.5u
l=144u
}
C {lab_pin.sym} 1140 410 0 0 {name=l63 lab=base}
C {lab_pin.sym} 1140 470 0 0 {name=l64 lab=gnd}
T {75k, 10 uA of VBE/R} 1170 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=M6A
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=2u
}
C {lab_pin.sym} 1420 410 0 1 {name=l65 lab=ctat_gate}
C {lab_pin.sym} 1380 440 0 0 {name=l66 lab=loop_in}
C {lab_pin.sym} 1420 470 0 1 {name=l67 lab=m6_mid}
C {lab_pin.sym} 1420 440 0 1 {name=l68 lab=gnd}
T {stacked, keeps Q1 collector near 0.9 V, low PD leakage} 1430 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=M6B
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=2u
}
C {lab_pin.sym} 120 630 0 1 {name=l69 lab=m6_mid}
C {lab_pin.sym} 80 660 0 0 {name=l70 lab=loop_in}
C {lab_pin.sym} 120 690 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 120 660 0 1 {name=l72 lab=gnd}
T {stacked with M6A} 130 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 660 0 0 {name=M7
model=sg13_lv_pmos
spiceprefix=X
ng=4
m=1
w=20u
l=1u
}
C {lab_pin.sym} 380 630 0 1 {name=l73 lab=vcc}
C {lab_pin.sym} 340 660 0 0 {name=l74 lab=ctat_gate}
C {lab_pin.sym} 380 690 0 1 {name=l75 lab=ctat_gate}
C {lab_pin.sym} 380 660 0 1 {name=l76 lab=vcc}
T {10 uA diode, same as M8} 390 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 660 0 0 {name=M8
model=sg13_lv_pmos
spiceprefix=X
ng=4
m=1
w=20u
l=1u
}
C {lab_pin.sym} 640 630 0 1 {name=l77 lab=vcc}
C {lab_pin.sym} 600 660 0 0 {name=l78 lab=ctat_gate}
C {lab_pin.sym} 640 690 0 1 {name=l79 lab=base}
C {lab_pin.sym} 640 660 0 1 {name=l80 lab=vcc}
T {10 uA into R2 and the bases} 650 700 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 880 660 0 0 {name=CC
model=cap_cmim
spiceprefix=X
m=1
w=26u
l=26u
}
C {lab_pin.sym} 880 630 0 0 {name=l81 lab=sense}
C {lab_pin.sym} 880 690 0 0 {name=l82 lab=base}
T {1 pF Miller, 70 deg phase margin} 910 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 660 0 0 {name=MU
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=0.15u
l=10u
}
C {lab_pin.sym} 1160 630 0 1 {name=l83 lab=vcc}
C {lab_pin.sym} 1120 660 0 0 {name=l84 lab=pd}
C {lab_pin.sym} 1160 690 0 1 {name=l85 lab=start}
C {lab_pin.sym} 1160 660 0 1 {name=l86 lab=vcc}
T {weak pull-up, 1 uA} 1170 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MD
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.5u
}
C {lab_pin.sym} 1420 630 0 1 {name=l87 lab=start}
C {lab_pin.sym} 1380 660 0 0 {name=l88 lab=base}
C {lab_pin.sym} 1420 690 0 1 {name=l89 lab=gnd}
C {lab_pin.sym} 1420 660 0 1 {name=l90 lab=gnd}
T {overrides MU once the base node is up} 1430 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MC
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 120 850 0 1 {name=l91 lab=start}
C {lab_pin.sym} 80 880 0 0 {name=l92 lab=pd}
C {lab_pin.sym} 120 910 0 1 {name=l93 lab=gnd}
C {lab_pin.sym} 120 880 0 1 {name=l94 lab=gnd}
T {holds start low in PD} 130 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 880 0 0 {name=MS
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 380 850 0 1 {name=l95 lab=ptat_gate}
C {lab_pin.sym} 340 880 0 0 {name=l96 lab=start}
C {lab_pin.sym} 380 910 0 1 {name=l97 lab=gnd}
C {lab_pin.sym} 380 880 0 1 {name=l98 lab=gnd}
T {start-up kick} 390 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 880 0 0 {name=PP1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 640 850 0 1 {name=l99 lab=vcc}
C {lab_pin.sym} 600 880 0 0 {name=l100 lab=awake}
C {lab_pin.sym} 640 910 0 1 {name=l101 lab=ptat_gate}
C {lab_pin.sym} 640 880 0 1 {name=l102 lab=vcc}
T {PD pull-up, minimum} 650 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 880 0 0 {name=PP2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 900 850 0 1 {name=l103 lab=vcc}
C {lab_pin.sym} 860 880 0 0 {name=l104 lab=awake}
C {lab_pin.sym} 900 910 0 1 {name=l105 lab=ctat_gate}
C {lab_pin.sym} 900 880 0 1 {name=l106 lab=vcc}
T {PD pull-up, minimum} 910 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 880 0 0 {name=PN1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 1160 850 0 1 {name=l107 lab=sense}
C {lab_pin.sym} 1120 880 0 0 {name=l108 lab=pd}
C {lab_pin.sym} 1160 910 0 1 {name=l109 lab=gnd}
C {lab_pin.sym} 1160 880 0 1 {name=l110 lab=gnd}
T {PD, collector to grounded base} 1170 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 880 0 0 {name=PN2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 1420 850 0 1 {name=l111 lab=q2_collector}
C {lab_pin.sym} 1380 880 0 0 {name=l112 lab=pd}
C {lab_pin.sym} 1420 910 0 1 {name=l113 lab=gnd}
C {lab_pin.sym} 1420 880 0 1 {name=l114 lab=gnd}
T {PD, collector to grounded base} 1430 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=PN3
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 120 1070 0 1 {name=l115 lab=base}
C {lab_pin.sym} 80 1100 0 0 {name=l116 lab=pd}
C {lab_pin.sym} 120 1130 0 1 {name=l117 lab=gnd}
C {lab_pin.sym} 120 1100 0 1 {name=l118 lab=gnd}
T {PD, bases to gnd} 130 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1100 0 0 {name=MO1
model=sg13_lv_pmos
spiceprefix=X
ng=7
m=1
w=35u
l=1u
}
C {lab_pin.sym} 380 1070 0 1 {name=l119 lab=vcc}
C {lab_pin.sym} 340 1100 0 0 {name=l120 lab=ptat_gate}
C {lab_pin.sym} 380 1130 0 1 {name=l121 lab=mirror_out}
C {lab_pin.sym} 380 1100 0 1 {name=l122 lab=vcc}
T {PTAT share, 7 fingers} 390 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1100 0 0 {name=MO2
model=sg13_lv_pmos
spiceprefix=X
ng=13
m=1
w=65u
l=1u
}
C {lab_pin.sym} 640 1070 0 1 {name=l123 lab=vcc}
C {lab_pin.sym} 600 1100 0 0 {name=l124 lab=ctat_gate}
C {lab_pin.sym} 640 1130 0 1 {name=l125 lab=mirror_out}
C {lab_pin.sym} 640 1100 0 1 {name=l126 lab=vcc}
T {VBE/R share, 13 fingers, flat over temperature} 650 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1100 0 0 {name=SN
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {lab_pin.sym} 900 1070 0 1 {name=l127 lab=mirror_out}
C {lab_pin.sym} 860 1100 0 0 {name=l128 lab=awake}
C {lab_pin.sym} 900 1130 0 1 {name=l129 lab=ntail}
C {lab_pin.sym} 900 1100 0 1 {name=l130 lab=gnd}
T {stacks with MO1 and MO2 in PD} 910 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1100 0 0 {name=MT
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=1u
}
C {lab_pin.sym} 1160 1070 0 1 {name=l131 lab=ntail}
C {lab_pin.sym} 1120 1100 0 0 {name=l132 lab=ntail}
C {lab_pin.sym} 1160 1130 0 1 {name=l133 lab=mt_foot}
C {lab_pin.sym} 1160 1100 0 1 {name=l134 lab=gnd}
T {one tail unit, 50 uA} 1170 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=MTF
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=3u
l=0.13u
}
C {lab_pin.sym} 1420 1070 0 1 {name=l135 lab=mt_foot}
C {lab_pin.sym} 1380 1100 0 0 {name=l136 lab=awake}
C {lab_pin.sym} 1420 1130 0 1 {name=l137 lab=gnd}
C {lab_pin.sym} 1420 1100 0 1 {name=l138 lab=gnd}
T {footer matching the tails, 12 mV} 1430 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1320 0 0 {name=PN4
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {lab_pin.sym} 120 1290 0 1 {name=l139 lab=ntail}
C {lab_pin.sym} 80 1320 0 0 {name=l140 lab=pd}
C {lab_pin.sym} 120 1350 0 1 {name=l141 lab=gnd}
C {lab_pin.sym} 120 1320 0 1 {name=l142 lab=gnd}
T {ntail to gnd in PD} 130 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1320 0 0 {name=MO3
model=sg13_lv_pmos
spiceprefix=X
ng=8
m=1
w=40u
l=1u
}
C {lab_pin.sym} 380 1290 0 1 {name=l143 lab=vcc}
C {lab_pin.sym} 340 1320 0 0 {name=l144 lab=ptat_gate}
C {lab_pin.sym} 380 1350 0 1 {name=l145 lab=vb_quad}
C {lab_pin.sym} 380 1320 0 1 {name=l146 lab=vcc}
T {replica branch 60 uA, PTAT share} 390 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1320 0 0 {name=MO4
model=sg13_lv_pmos
spiceprefix=X
ng=15
m=1
w=75u
l=1u
}
C {lab_pin.sym} 640 1290 0 1 {name=l147 lab=vcc}
C {lab_pin.sym} 600 1320 0 0 {name=l148 lab=ctat_gate}
C {lab_pin.sym} 640 1350 0 1 {name=l149 lab=vb_quad}
C {lab_pin.sym} 640 1320 0 1 {name=l150 lab=vcc}
T {replica branch, VBE/R share} 650 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1320 0 0 {name=SQ
model=sg13_lv_pmos
spiceprefix=X
ng=2
m=1
w=20u
l=0.5u
}
C {lab_pin.sym} 900 1290 0 1 {name=l151 lab=vb_quad}
C {lab_pin.sym} 860 1320 0 0 {name=l152 lab=pd}
C {lab_pin.sym} 900 1350 0 1 {name=l153 lab=replica_top}
C {lab_pin.sym} 900 1320 0 1 {name=l154 lab=vcc}
T {series switch, l=0.5u for low PD leakage} 910 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1140 1320 0 0 {name=RQ
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=24.7u
}
C {lab_pin.sym} 1140 1290 0 0 {name=l155 lab=replica_top}
C {lab_pin.sym} 1140 1350 0 0 {name=l156 lab=replica}
T {6.5k, tail headroom 0.36 V with SQ} 1170 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1400 1320 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 1290 0 1 {name=l157 lab=replica}
C {lab_pin.sym} 1380 1320 0 0 {name=l158 lab=replica}
C {lab_pin.sym} 1420 1350 0 1 {name=l159 lab=gnd}
C {lab_pin.sym} 1420 1320 0 1 {name=l160 lab=gnd}
T {quad VBE replica, one unit} 1430 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1540 0 0 {name=PN5
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 120 1510 0 1 {name=l161 lab=replica}
C {lab_pin.sym} 80 1540 0 0 {name=l162 lab=pd}
C {lab_pin.sym} 120 1570 0 1 {name=l163 lab=gnd}
C {lab_pin.sym} 120 1540 0 1 {name=l164 lab=gnd}
T {PD, replica to gnd} 130 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1540 0 0 {name=PP3
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {lab_pin.sym} 380 1510 0 1 {name=l165 lab=vcc}
C {lab_pin.sym} 340 1540 0 0 {name=l166 lab=awake}
C {lab_pin.sym} 380 1570 0 1 {name=l167 lab=vb_quad}
C {lab_pin.sym} 380 1540 0 1 {name=l168 lab=vcc}
T {PD, vb_quad to vcc} 390 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 620 1540 0 0 {name=RP
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=4u
l=11.65u
}
C {lab_pin.sym} 620 1510 0 0 {name=l169 lab=vcc}
C {lab_pin.sym} 620 1570 0 0 {name=l170 lab=vb_pair}
T {775 ohm, 0.1 V at 0.11 mA plus 20 uA load} 650 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1540 0 0 {name=SP
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.13u
}
C {lab_pin.sym} 900 1510 0 1 {name=l171 lab=vb_pair}
C {lab_pin.sym} 860 1540 0 0 {name=l172 lab=awake}
C {lab_pin.sym} 900 1570 0 1 {name=l173 lab=sink_top}
C {lab_pin.sym} 900 1540 0 1 {name=l174 lab=gnd}
T {cascode on MP, stacks in PD} 910 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1540 0 0 {name=MP
model=sg13_lv_nmos
spiceprefix=X
ng=2
m=1
w=8u
l=1u
}
C {lab_pin.sym} 1160 1510 0 1 {name=l175 lab=sink_top}
C {lab_pin.sym} 1120 1540 0 0 {name=l176 lab=ntail}
C {lab_pin.sym} 1160 1570 0 1 {name=l177 lab=gnd}
C {lab_pin.sym} 1160 1540 0 1 {name=l178 lab=gnd}
T {two tail units} 1170 1580 0 0 0.18 0.18 {}

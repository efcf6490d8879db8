v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ntail}
C {ipin.sym} -200 120 0 0 {name=p4 lab=vb_pair}
C {ipin.sym} -200 160 0 0 {name=p5 lab=pd}
C {ipin.sym} -200 200 0 0 {name=p6 lab=fast_settle}
C {ipin.sym} -200 240 0 0 {name=p7 lab=cal_en}
C {ipin.sym} -200 280 0 0 {name=p8 lab=inp}
C {ipin.sym} -200 320 0 0 {name=p9 lab=inn}
C {opin.sym} -200 360 0 0 {name=p10 lab=outp}
C {opin.sym} -200 400 0 0 {name=p11 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CF1
model=cap_cmim
spiceprefix=X
m=1
w=51.6u
l=51.6u
}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=b7}
T {CF1 4.0 pF, base shot noise and base-bias noise fall as 1/CF1^2} 130 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CF2
model=cap_cmim
spiceprefix=X
m=1
w=51.6u
l=51.6u
}
C {lab_pin.sym} 360 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 360 30 0 0 {name=l4 lab=b8}
T {CF2 mirror of CF1} 390 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CF3
model=cap_cmim
spiceprefix=X
m=1
w=51.6u
l=51.6u
}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=f7}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=b7}
T {CF3 4.0 pF, CF1/CF3 = 1 for loop gain and linearity} 650 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=CF4
model=cap_cmim
spiceprefix=X
m=1
w=51.6u
l=51.6u
}
C {lab_pin.sym} 880 -30 0 0 {name=l7 lab=f8}
C {lab_pin.sym} 880 30 0 0 {name=l8 lab=b8}
T {CF4 mirror of CF3} 910 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1140 0 0 0 {name=Q7_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 -30 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 1120 0 0 0 {name=l10 lab=b7}
C {lab_pin.sym} 1160 30 0 1 {name=l11 lab=ep}
C {lab_pin.sym} 1160 0 0 1 {name=l12 lab=gnd}
T {pair, 4 units at 0.125 mA} 1170 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q7_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=b7}
C {lab_pin.sym} 1420 30 0 1 {name=l15 lab=ep}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 220 0 0 {name=Q7_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 190 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=b7}
C {lab_pin.sym} 120 250 0 1 {name=l19 lab=ep}
C {lab_pin.sym} 120 220 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 360 220 0 0 {name=Q7_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 380 190 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 340 220 0 0 {name=l22 lab=b7}
C {lab_pin.sym} 380 250 0 1 {name=l23 lab=ep}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 620 220 0 0 {name=Q8_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 640 190 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 600 220 0 0 {name=l26 lab=b8}
C {lab_pin.sym} 640 250 0 1 {name=l27 lab=ep}
C {lab_pin.sym} 640 220 0 1 {name=l28 lab=gnd}
T {pair} 650 260 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 880 220 0 0 {name=Q8_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 900 190 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 860 220 0 0 {name=l30 lab=b8}
C {lab_pin.sym} 900 250 0 1 {name=l31 lab=ep}
C {lab_pin.sym} 900 220 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1140 220 0 0 {name=Q8_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 190 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 1120 220 0 0 {name=l34 lab=b8}
C {lab_pin.sym} 1160 250 0 1 {name=l35 lab=ep}
C {lab_pin.sym} 1160 220 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 220 0 0 {name=Q8_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 190 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 1380 220 0 0 {name=l38 lab=b8}
C {lab_pin.sym} 1420 250 0 1 {name=l39 lab=ep}
C {lab_pin.sym} 1420 220 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/rppd.sym} 100 440 0 0 {name=RC7
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=4u
l=7.4u
}
C {lab_pin.sym} 100 410 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 100 470 0 0 {name=l42 lab=outn}
T {Rc 498 ohm, 0.25 V at 0.5 mA, sets A0 near 9} 130 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 360 440 0 0 {name=RC8
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=4u
l=7.4u
}
C {lab_pin.sym} 360 410 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 360 470 0 0 {name=l44 lab=outp}
T {Rc 498 ohm} 390 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 440 0 0 {name=M5
model=sg13_lv_nmos
spiceprefix=X
ng=20
m=1
w=80u
l=1u
}
C {lab_pin.sym} 640 410 0 1 {name=l45 lab=ep}
C {lab_pin.sym} 600 440 0 0 {name=l46 lab=ntail}
C {lab_pin.sym} 640 470 0 1 {name=l47 lab=s5}
C {lab_pin.sym} 640 440 0 1 {name=l48 lab=gnd}
T {pair tail 1 mA, 20 units} 650 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 440 0 0 {name=M5F
model=sg13_lv_nmos
spiceprefix=X
ng=12
m=1
w=60u
l=0.13u
}
C {lab_pin.sym} 900 410 0 1 {name=l49 lab=s5}
C {lab_pin.sym} 860 440 0 0 {name=l50 lab=awake}
C {lab_pin.sym} 900 470 0 1 {name=l51 lab=gnd}
C {lab_pin.sym} 900 440 0 1 {name=l52 lab=gnd}
T {footer of the pair tail, cuts its leakage asleep} 910 480 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1140 440 0 0 {name=Q9
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1160 410 0 1 {name=l53 lab=vcc}
C {lab_pin.sym} 1120 440 0 0 {name=l54 lab=fb7}
C {lab_pin.sym} 1160 470 0 1 {name=l55 lab=f7}
C {lab_pin.sym} 1160 440 0 1 {name=l56 lab=gnd}
T {follower into CF3} 1170 480 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1400 440 0 0 {name=Q10
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 410 0 1 {name=l57 lab=vcc}
C {lab_pin.sym} 1380 440 0 0 {name=l58 lab=fb8}
C {lab_pin.sym} 1420 470 0 1 {name=l59 lab=f8}
C {lab_pin.sym} 1420 440 0 1 {name=l60 lab=gnd}
T {follower into CF4} 1430 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=M6
model=sg13_lv_nmos
spiceprefix=X
ng=5
m=1
w=20u
l=1u
}
C {lab_pin.sym} 120 630 0 1 {name=l61 lab=f7}
C {lab_pin.sym} 80 660 0 0 {name=l62 lab=ntail}
C {lab_pin.sym} 120 690 0 1 {name=l63 lab=s6}
C {lab_pin.sym} 120 660 0 1 {name=l64 lab=gnd}
T {follower tail 0.25 mA, 5 units} 130 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 660 0 0 {name=M6F
model=sg13_lv_nmos
spiceprefix=X
ng=3
m=1
w=15u
l=0.13u
}
C {lab_pin.sym} 380 630 0 1 {name=l65 lab=s6}
C {lab_pin.sym} 340 660 0 0 {name=l66 lab=awake}
C {lab_pin.sym} 380 690 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 380 660 0 1 {name=l68 lab=gnd}
T {footer of the follower tail, cuts its leakage asleep} 390 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 660 0 0 {name=M7
model=sg13_lv_nmos
spiceprefix=X
ng=5
m=1
w=20u
l=1u
}
C {lab_pin.sym} 640 630 0 1 {name=l69 lab=f8}
C {lab_pin.sym} 600 660 0 0 {name=l70 lab=ntail}
C {lab_pin.sym} 640 690 0 1 {name=l71 lab=s7}
C {lab_pin.sym} 640 660 0 1 {name=l72 lab=gnd}
T {follower tail 0.25 mA} 650 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 660 0 0 {name=M7F
model=sg13_lv_nmos
spiceprefix=X
ng=3
m=1
w=15u
l=0.13u
}
C {lab_pin.sym} 900 630 0 1 {name=l73 lab=s7}
C {lab_pin.sym} 860 660 0 0 {name=l74 lab=awake}
C {lab_pin.sym} 900 690 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 900 660 0 1 {name=l76 lab=gnd}
T {footer of the follower tail, cuts its leakage asleep} 910 700 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1140 660 0 0 {name=RB7
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=0.5u
l=115u
}
C {lab_pin.sym} 1140 630 0 0 {name=l77 lab=vb_pair}
C {lab_pin.sym} 1140 690 0 0 {name=l78 lab=b7}
T {weak base bias 60 kohm, HP corner near 0.1 MHz} 1170 700 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1400 660 0 0 {name=RB8
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=0.5u
l=115u
}
C {lab_pin.sym} 1400 630 0 0 {name=l79 lab=vb_pair}
C {lab_pin.sym} 1400 690 0 0 {name=l80 lab=b8}
T {weak base bias 60 kohm} 1430 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 880 0 0 {name=M1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {lab_pin.sym} 120 850 0 1 {name=l81 lab=vb_pair}
C {lab_pin.sym} 80 880 0 0 {name=l82 lab=hard_n}
C {lab_pin.sym} 120 910 0 1 {name=l83 lab=b7}
C {lab_pin.sym} 120 880 0 1 {name=l84 lab=vcc}
T {M1 hard on in PD and fast_settle, charges the base to vb_pair in 20 ns} 130 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 880 0 0 {name=M2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {lab_pin.sym} 380 850 0 1 {name=l85 lab=vb_pair}
C {lab_pin.sym} 340 880 0 0 {name=l86 lab=hard_n}
C {lab_pin.sym} 380 910 0 1 {name=l87 lab=b8}
C {lab_pin.sym} 380 880 0 1 {name=l88 lab=vcc}
T {M2 mirror of M1} 390 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 880 0 0 {name=SF7
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.13u
}
C {lab_pin.sym} 640 850 0 1 {name=l89 lab=outn}
C {lab_pin.sym} 600 880 0 0 {name=l90 lab=cal_en}
C {lab_pin.sym} 640 910 0 1 {name=l91 lab=fb7}
C {lab_pin.sym} 640 880 0 1 {name=l92 lab=vcc}
T {follower input switch, open during calibration} 650 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 880 0 0 {name=SF8
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=4u
l=0.13u
}
C {lab_pin.sym} 900 850 0 1 {name=l93 lab=outp}
C {lab_pin.sym} 860 880 0 0 {name=l94 lab=cal_en}
C {lab_pin.sym} 900 910 0 1 {name=l95 lab=fb8}
C {lab_pin.sym} 900 880 0 1 {name=l96 lab=vcc}
T {follower input switch} 910 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 880 0 0 {name=SB
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 1160 850 0 1 {name=l97 lab=fb7}
C {lab_pin.sym} 1120 880 0 0 {name=l98 lab=cal_en_n}
C {lab_pin.sym} 1160 910 0 1 {name=l99 lab=fb8}
C {lab_pin.sym} 1160 880 0 1 {name=l100 lab=vcc}
T {During calibration both followers see the IF midpoint, so each free plate already carries its own follower offset and reconnection leaves no step.} 1170 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 100 1100 0 0 {name=RF7
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=76u
}
C {lab_pin.sym} 100 1070 0 0 {name=l105 lab=outn}
C {lab_pin.sym} 100 1130 0 0 {name=l106 lab=fb7}
T {20 kohm midpoint, shorted by SF7 in operation} 130 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 360 1100 0 0 {name=RF8
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=76u
}
C {lab_pin.sym} 360 1070 0 0 {name=l141 lab=outp}
C {lab_pin.sym} 360 1130 0 0 {name=l142 lab=fb8}
T {20 kohm, each pin supplies one follower base current in both states} 390 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1100 0 0 {name=MN1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 640 1070 0 1 {name=l109 lab=hard_n}
C {lab_pin.sym} 600 1100 0 0 {name=l110 lab=pd}
C {lab_pin.sym} 640 1130 0 1 {name=l111 lab=gnd}
C {lab_pin.sym} 640 1100 0 1 {name=l112 lab=gnd}
T {NOR of pd and fast_settle} 650 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1100 0 0 {name=MN2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 900 1070 0 1 {name=l113 lab=hard_n}
C {lab_pin.sym} 860 1100 0 0 {name=l114 lab=fast_settle}
C {lab_pin.sym} 900 1130 0 1 {name=l115 lab=gnd}
C {lab_pin.sym} 900 1100 0 1 {name=l116 lab=gnd}
T {NOR} 910 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1100 0 0 {name=MP1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {lab_pin.sym} 1160 1070 0 1 {name=l117 lab=vcc}
C {lab_pin.sym} 1120 1100 0 0 {name=l118 lab=pd}
C {lab_pin.sym} 1160 1130 0 1 {name=l119 lab=nor_mid}
C {lab_pin.sym} 1160 1100 0 1 {name=l120 lab=vcc}
T {NOR} 1170 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MP2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {lab_pin.sym} 1420 1070 0 1 {name=l121 lab=nor_mid}
C {lab_pin.sym} 1380 1100 0 0 {name=l122 lab=fast_settle}
C {lab_pin.sym} 1420 1130 0 1 {name=l123 lab=hard_n}
C {lab_pin.sym} 1420 1100 0 1 {name=l124 lab=vcc}
T {NOR} 1430 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1320 0 0 {name=MN3
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 120 1290 0 1 {name=l125 lab=cal_en_n}
C {lab_pin.sym} 80 1320 0 0 {name=l126 lab=cal_en}
C {lab_pin.sym} 120 1350 0 1 {name=l127 lab=gnd}
C {lab_pin.sym} 120 1320 0 1 {name=l128 lab=gnd}
T {inverter of cal_en} 130 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1320 0 0 {name=MP3
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {lab_pin.sym} 380 1290 0 1 {name=l129 lab=vcc}
C {lab_pin.sym} 340 1320 0 0 {name=l130 lab=cal_en}
C {lab_pin.sym} 380 1350 0 1 {name=l131 lab=cal_en_n}
C {lab_pin.sym} 380 1320 0 1 {name=l132 lab=vcc}
T {inverter of cal_en} 390 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1320 0 0 {name=MNA
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 640 1290 0 1 {name=l133 lab=awake}
C {lab_pin.sym} 600 1320 0 0 {name=l134 lab=pd}
C {lab_pin.sym} 640 1350 0 1 {name=l135 lab=gnd}
C {lab_pin.sym} 640 1320 0 1 {name=l136 lab=gnd}
T {inverter of pd for the footers} 650 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1320 0 0 {name=MPA
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.5u
}
C {lab_pin.sym} 900 1290 0 1 {name=l137 lab=vcc}
C {lab_pin.sym} 860 1320 0 0 {name=l138 lab=pd}
C {lab_pin.sym} 900 1350 0 1 {name=l139 lab=awake}
C {lab_pin.sym} 900 1320 0 1 {name=l140 lab=vcc}
T {inverter of pd, long for low leakage asleep} 910 1360 0 0 0.18 0.18 {}

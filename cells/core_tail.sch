v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ntail}
C {ipin.sym} -200 120 0 0 {name=p4 lab=pd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=e1}
C {iopin.sym} -200 200 0 0 {name=p6 lab=e2}
C {iopin.sym} -200 240 0 0 {name=p7 lab=x}
C {iopin.sym} -200 280 0 0 {name=p8 lab=y}
C {iopin.sym} -200 320 0 0 {name=p9 lab=c1}
C {iopin.sym} -200 360 0 0 {name=p10 lab=c2}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1
model=sg13_lv_nmos
spiceprefix=X
ng=40
m=1
w=160u
l=1u
}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=e1}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ntail}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=gnd}
T {pair tail 2 mA, 40 units} 130 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M1F
model=sg13_lv_nmos
spiceprefix=X
ng=24
m=1
w=120u
l=0.13u
}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=s1}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=awake}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=gnd}
T {footer, 12 mV drop awake, stacks with the tail to cut its leakage 28 times asleep} 390 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M2
model=sg13_lv_nmos
spiceprefix=X
ng=40
m=1
w=160u
l=1u
}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=e2}
C {lab_pin.sym} 600 0 0 0 {name=l10 lab=ntail}
C {lab_pin.sym} 640 30 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 640 0 0 1 {name=l12 lab=gnd}
T {pair tail 2 mA, 40 units} 650 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M2F
model=sg13_lv_nmos
spiceprefix=X
ng=24
m=1
w=120u
l=0.13u
}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=s2}
C {lab_pin.sym} 860 0 0 0 {name=l14 lab=awake}
C {lab_pin.sym} 900 30 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 900 0 0 1 {name=l16 lab=gnd}
T {footer of the pair tail} 910 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=M3
model=sg13_lv_nmos
spiceprefix=X
ng=20
m=1
w=80u
l=1u
}
C {lab_pin.sym} 1160 -30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 1120 0 0 0 {name=l18 lab=ntail}
C {lab_pin.sym} 1160 30 0 1 {name=l19 lab=s3}
C {lab_pin.sym} 1160 0 0 1 {name=l20 lab=gnd}
T {quad tail 1 mA, 20 units, keeps the signal current at X well below the bias} 1170 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3F
model=sg13_lv_nmos
spiceprefix=X
ng=12
m=1
w=60u
l=0.13u
}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=s3}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=awake}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=gnd}
T {footer of the quad tail} 1430 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=M4
model=sg13_lv_nmos
spiceprefix=X
ng=20
m=1
w=80u
l=1u
}
C {lab_pin.sym} 120 190 0 1 {name=l25 lab=y}
C {lab_pin.sym} 80 220 0 0 {name=l26 lab=ntail}
C {lab_pin.sym} 120 250 0 1 {name=l27 lab=s4}
C {lab_pin.sym} 120 220 0 1 {name=l28 lab=gnd}
T {quad tail 1 mA, 20 units} 130 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 220 0 0 {name=M4F
model=sg13_lv_nmos
spiceprefix=X
ng=12
m=1
w=60u
l=0.13u
}
C {lab_pin.sym} 380 190 0 1 {name=l29 lab=s4}
C {lab_pin.sym} 340 220 0 0 {name=l30 lab=awake}
C {lab_pin.sym} 380 250 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 380 220 0 1 {name=l32 lab=gnd}
T {footer of the quad tail} 390 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 620 220 0 0 {name=R1
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=10u
l=6.5u
}
C {lab_pin.sym} 620 190 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 620 250 0 0 {name=l34 lab=c1}
T {pair load 176 ohm, 0.35 V at 2 mA} 650 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 880 220 0 0 {name=R2
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=10u
l=6.5u
}
C {lab_pin.sym} 880 190 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 880 250 0 0 {name=l36 lab=c2}
T {pair load 176 ohm} 910 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 220 0 0 {name=MNA
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 1160 190 0 1 {name=l37 lab=awake}
C {lab_pin.sym} 1120 220 0 0 {name=l38 lab=pd}
C {lab_pin.sym} 1160 250 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 1160 220 0 1 {name=l40 lab=gnd}
T {inverter of pd for the footers} 1170 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 220 0 0 {name=MPA
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.5u
}
C {lab_pin.sym} 1420 190 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} 1380 220 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 1420 250 0 1 {name=l43 lab=awake}
C {lab_pin.sym} 1420 220 0 1 {name=l44 lab=vcc}
T {inverter of pd, long for low leakage asleep} 1430 260 0 0 0.18 0.18 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=vcc}
C {iopin.sym} -700 -260 0 0 {name=p2 lab=gnd}
C {ipin.sym} -700 -220 0 0 {name=p3 lab=ntail}
C {ipin.sym} -540 360 0 0 {name=p4 lab=pd}
C {ipin.sym} -140 20 0 0 {name=p5 lab=lo_p}
C {ipin.sym} 560 20 0 0 {name=p6 lab=lo_n}
C {opin.sym} 220 60 0 1 {name=p7 lab=lo_bp}
C {opin.sym} 920 60 0 1 {name=p8 lab=lo_bn}
C {sg13g2_pr/cap_cmim.sym} -140 -60 0 0 {name=CIP
model=cap_cmim
spiceprefix=X
m=1
w=30u
l=30u
}
T {1.35 pF coupling, 130 ohm at 905 MHz} -120 -70 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -60 -150 0 0 {name=RBP
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=20u
}
T {5.3 kohm from vcc, base at vcc asleep} -40 -160 0 0 0.18 0.18 {}
C {lab_pin.sym} -60 -180 0 0 {name=l1 lab=vcc}
N -140 -30 -140 20 {}
N -140 -90 -60 -90 {}
N -60 -120 -60 -90 {}
N -60 -90 -60 0 {}
N -60 0 -20 0 {}
N -60 -90 80 -90 {}
N 80 -90 80 0 {}
N 80 0 100 0 {}
C {lab_pin.sym} 80 -90 0 1 {name=l2 lab=bp}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP1
model=npn13G2
spiceprefix=X
Nx=1
}
T {with QP2} 30 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=QP2
model=npn13G2
spiceprefix=X
Nx=1
}
T {follower, two units, 0.7 mA at tt} 150 40 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 140 0 0 1 {name=l4 lab=gnd}
N 20 -30 20 -60 {}
N 20 -60 140 -60 {}
N 140 -60 140 -30 {}
C {lab_pin.sym} 140 -60 0 1 {name=l5 lab=vcc}
N 20 30 20 60 {}
N 20 60 140 60 {}
N 140 60 140 30 {}
N 140 60 220 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 150 0 0 {name=MSP
model=sg13_lv_nmos
spiceprefix=X
ng=18
m=1
w=72u
l=1u
}
T {18 tail units, 0.7 mA behind the footer, over the 0.56 mA peak the network draws} 150 190 0 0 0.18 0.18 {}
N 140 60 140 120 {}
C {lab_pin.sym} 100 150 0 0 {name=l6 lab=ntail}
C {lab_pin.sym} 140 150 0 1 {name=l7 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 260 0 0 {name=MFP
model=sg13_lv_nmos
spiceprefix=X
ng=2
m=1
w=8u
l=0.13u
}
T {footer, narrow so that the buffer leaks 14 nA asleep at fast} 150 300 0 0 0.18 0.18 {}
N 140 180 140 230 {}
C {lab_pin.sym} 140 180 0 1 {name=l8 lab=sp}
C {lab_pin.sym} 100 260 0 0 {name=l9 lab=awake}
C {lab_pin.sym} 140 260 0 1 {name=l10 lab=gnd}
C {lab_pin.sym} 140 290 0 1 {name=l11 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 560 -60 0 0 {name=CIN
model=cap_cmim
spiceprefix=X
m=1
w=30u
l=30u
}
T {as CIP} 580 -70 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 640 -150 0 0 {name=RBN
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=20u
}
T {as RBP} 660 -160 0 0 0.18 0.18 {}
C {lab_pin.sym} 640 -180 0 0 {name=l12 lab=vcc}
N 560 -30 560 20 {}
N 560 -90 640 -90 {}
N 640 -120 640 -90 {}
N 640 -90 640 0 {}
N 640 0 680 0 {}
N 640 -90 780 -90 {}
N 780 -90 780 0 {}
N 780 0 800 0 {}
C {lab_pin.sym} 780 -90 0 1 {name=l13 lab=bn}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QN1
model=npn13G2
spiceprefix=X
Nx=1
}
T {mirror of QP1} 730 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 820 0 0 0 {name=QN2
model=npn13G2
spiceprefix=X
Nx=1
}
T {mirror of QP2} 850 40 0 0 0.18 0.18 {}
C {lab_pin.sym} 720 0 0 1 {name=l14 lab=gnd}
C {lab_pin.sym} 840 0 0 1 {name=l15 lab=gnd}
N 720 -30 720 -60 {}
N 720 -60 840 -60 {}
N 840 -60 840 -30 {}
C {lab_pin.sym} 840 -60 0 1 {name=l16 lab=vcc}
N 720 30 720 60 {}
N 720 60 840 60 {}
N 840 60 840 30 {}
N 840 60 920 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 150 0 0 {name=MSN
model=sg13_lv_nmos
spiceprefix=X
ng=18
m=1
w=72u
l=1u
}
T {as MSP} 850 190 0 0 0.18 0.18 {}
N 840 60 840 120 {}
C {lab_pin.sym} 800 150 0 0 {name=l17 lab=ntail}
C {lab_pin.sym} 840 150 0 1 {name=l18 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 260 0 0 {name=MFN
model=sg13_lv_nmos
spiceprefix=X
ng=2
m=1
w=8u
l=0.13u
}
T {as MFP} 850 300 0 0 0.18 0.18 {}
N 840 180 840 230 {}
C {lab_pin.sym} 840 180 0 1 {name=l19 lab=sn}
C {lab_pin.sym} 800 260 0 0 {name=l20 lab=awake}
C {lab_pin.sym} 840 260 0 1 {name=l21 lab=gnd}
C {lab_pin.sym} 840 290 0 1 {name=l22 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 300 0 0 {name=MPA
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.5u
}
T {pd inverter, long for low leakage asleep} -470 340 0 0 0.18 0.18 {}
C {lab_pin.sym} -480 270 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} -480 300 0 1 {name=l24 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 420 0 0 {name=MNA
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
T {drives the footer gates only} -470 460 0 0 0.18 0.18 {}
C {lab_pin.sym} -480 420 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} -480 450 0 1 {name=l26 lab=gnd}
N -520 300 -540 300 {}
N -540 300 -540 360 {}
N -540 360 -540 420 {}
N -540 420 -520 420 {}
N -480 330 -480 360 {}
N -480 360 -480 390 {}
N -480 360 -440 360 {}
C {lab_pin.sym} -440 360 0 1 {name=l27 lab=awake}

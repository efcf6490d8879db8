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
w=48u
l=48u
}
T {3.5 pF coupling, 50 ohm at 905 MHz, small against the filter} -120 -70 0 0 0.18 0.18 {}
N -140 -30 -140 20 {}
C {sg13g2_pr/rppd.sym} -220 -150 0 0 {name=RBP
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=20u
}
T {5.3 kohm from vcc at the filter input, base at vcc asleep} -300 -210 0 0 0.18 0.18 {}
C {lab_pin.sym} -220 -180 0 0 {name=lP1 lab=vcc}
N -220 -120 -220 -60 {}
C {lab_pin.sym} -220 -60 0 0 {name=lP2 lab=ip}
C {sg13g2_pr/rppd.sym} -140 -150 0 0 {name=RSP
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=4.5u
}
T {1.23 kohm, series arm of the low-pass} -260 -140 0 0 0.18 0.18 {}
N -140 -120 -140 -90 {}
C {lab_pin.sym} -140 -90 0 0 {name=lP2b lab=ip}
N -140 -180 -100 -180 {}
N -100 -180 -60 -180 {}
C {lab_pin.sym} -120 -180 0 1 {name=lP3 lab=ap}
C {sg13g2_pr/rppd.sym} -60 -150 0 0 {name=RTP
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=6u
}
T {1.61 kohm to the base, second arm} -40 -160 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -100 -210 0 0 {name=CFP
model=cap_cmim
spiceprefix=X
m=1
w=14u
l=14u
}
T {296 fF from the emitter, feedback arm that peaks the LO} -80 -230 0 0 0.18 0.18 {}
C {lab_pin.sym} -100 -240 0 0 {name=lP4 lab=lo_bp}
N -60 -120 -60 -90 {}
N -60 -90 -60 0 {}
N -40 0 -20 0 {}
C {lab_pin.sym} -40 0 0 0 {name=lP20 lab=qbp}
N -60 -90 80 -90 {}
C {sg13g2_pr/rppd.sym} 80 -60 0 0 {name=RSTP
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=3.6u
}
T {1 kohm base stopper, holds the base real part above 0 past 10 GHz} 90 -110 0 0 0.18 0.18 {}
N 80 -30 80 0 {}
C {lab_pin.sym} 80 0 0 0 {name=lP21 lab=qbp}
N 80 0 100 0 {}
C {lab_pin.sym} 80 -90 0 1 {name=lP5 lab=bp}
C {sg13g2_pr/cap_cmim.sym} -100 30 0 0 {name=CGP
model=cap_cmim
spiceprefix=X
m=1
w=3.5u
l=3.5u
}
T {19 fF base to ground, sets the Q with the base capacitance} -80 70 0 0 0.18 0.18 {}
N -100 0 -60 0 {}
C {lab_pin.sym} -100 60 0 0 {name=lP6 lab=gnd}
C {sg13g2_pr/rhigh.sym} -180 30 0 0 {name=RDP
model=rhigh
spiceprefix=X
b=0
m=1
body=gnd
w=0.5u
l=20u
}
T {59 kohm from vcc, damps the common mode near 5 GHz, rhigh for its small area} -330 80 0 0 0.18 0.18 {}
C {lab_pin.sym} -180 60 0 0 {name=lP19 lab=vcc}
N -180 0 -100 0 {}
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
T {follower, two units} 150 40 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 0 0 1 {name=lP7 lab=gnd}
C {lab_pin.sym} 140 0 0 1 {name=lP8 lab=gnd}
N 20 -30 20 -60 {}
N 20 -60 140 -60 {}
N 140 -60 140 -30 {}
C {lab_pin.sym} 140 -60 0 1 {name=lP9 lab=vcc}
N 20 30 20 60 {}
N 20 60 140 60 {}
N 140 60 140 30 {}
N 140 60 220 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 150 0 0 {name=MSP
model=sg13_lv_nmos
spiceprefix=X
ng=24
m=1
w=96u
l=1u
}
T {24 tail units, 1.0 mA a follower at tt} 150 190 0 0 0.18 0.18 {}
N 140 60 140 120 {}
C {lab_pin.sym} 100 150 0 0 {name=lP10 lab=ntail}
C {lab_pin.sym} 140 150 0 1 {name=lP11 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 260 0 0 {name=MFP
model=sg13_lv_nmos
spiceprefix=X
ng=4
m=1
w=16u
l=0.13u
}
T {footer, 0.13 um for its higher threshold asleep, 16 um to hold the mirror ratio} 150 300 0 0 0.18 0.18 {}
N 140 180 140 230 {}
C {lab_pin.sym} 140 180 0 1 {name=lP12 lab=sp}
C {lab_pin.sym} 100 260 0 0 {name=lP13 lab=awake}
C {lab_pin.sym} 140 260 0 1 {name=lP14 lab=gnd}
C {lab_pin.sym} 140 290 0 1 {name=lP15 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 560 -60 0 0 {name=CIN
model=cap_cmim
spiceprefix=X
m=1
w=48u
l=48u
}
T {as CIP} 580 -70 0 0 0.18 0.18 {}
N 560 -30 560 20 {}
C {sg13g2_pr/rppd.sym} 480 -150 0 0 {name=RBN
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=20u
}
T {as RBP} 400 -210 0 0 0.18 0.18 {}
C {lab_pin.sym} 480 -180 0 0 {name=lN1 lab=vcc}
N 480 -120 480 -60 {}
C {lab_pin.sym} 480 -60 0 0 {name=lN2 lab=in}
C {sg13g2_pr/rppd.sym} 560 -150 0 0 {name=RSN
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=4.5u
}
T {as RSP} 440 -140 0 0 0.18 0.18 {}
N 560 -120 560 -90 {}
C {lab_pin.sym} 560 -90 0 0 {name=lN2b lab=in}
N 560 -180 600 -180 {}
N 600 -180 640 -180 {}
C {lab_pin.sym} 580 -180 0 1 {name=lN3 lab=an}
C {sg13g2_pr/rppd.sym} 640 -150 0 0 {name=RTN
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=6u
}
T {as RTP} 660 -160 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 -210 0 0 {name=CFN
model=cap_cmim
spiceprefix=X
m=1
w=14u
l=14u
}
T {as CFP} 620 -230 0 0 0.18 0.18 {}
C {lab_pin.sym} 600 -240 0 0 {name=lN4 lab=lo_bn}
N 640 -120 640 -90 {}
N 640 -90 640 0 {}
N 660 0 680 0 {}
C {lab_pin.sym} 660 0 0 0 {name=lN20 lab=qbn}
N 640 -90 780 -90 {}
C {sg13g2_pr/rppd.sym} 780 -60 0 0 {name=RSTN
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=3.6u
}
T {as RSTP} 790 -110 0 0 0.18 0.18 {}
N 780 -30 780 0 {}
C {lab_pin.sym} 780 0 0 0 {name=lN21 lab=qbn}
N 780 0 800 0 {}
C {lab_pin.sym} 780 -90 0 1 {name=lN5 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 600 30 0 0 {name=CGN
model=cap_cmim
spiceprefix=X
m=1
w=3.5u
l=3.5u
}
T {as CGP} 620 70 0 0 0.18 0.18 {}
N 600 0 640 0 {}
C {lab_pin.sym} 600 60 0 0 {name=lN6 lab=gnd}
C {sg13g2_pr/rhigh.sym} 520 30 0 0 {name=RDN
model=rhigh
spiceprefix=X
b=0
m=1
body=gnd
w=0.5u
l=20u
}
T {as RDP} 370 80 0 0 0.18 0.18 {}
C {lab_pin.sym} 520 60 0 0 {name=lN19 lab=vcc}
N 520 0 600 0 {}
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
C {lab_pin.sym} 720 0 0 1 {name=lN7 lab=gnd}
C {lab_pin.sym} 840 0 0 1 {name=lN8 lab=gnd}
N 720 -30 720 -60 {}
N 720 -60 840 -60 {}
N 840 -60 840 -30 {}
C {lab_pin.sym} 840 -60 0 1 {name=lN9 lab=vcc}
N 720 30 720 60 {}
N 720 60 840 60 {}
N 840 60 840 30 {}
N 840 60 920 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 150 0 0 {name=MSN
model=sg13_lv_nmos
spiceprefix=X
ng=24
m=1
w=96u
l=1u
}
T {as MSP} 850 190 0 0 0.18 0.18 {}
N 840 60 840 120 {}
C {lab_pin.sym} 800 150 0 0 {name=lN10 lab=ntail}
C {lab_pin.sym} 840 150 0 1 {name=lN11 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 260 0 0 {name=MFN
model=sg13_lv_nmos
spiceprefix=X
ng=4
m=1
w=16u
l=0.13u
}
T {as MFP} 850 300 0 0 0.18 0.18 {}
N 840 180 840 230 {}
C {lab_pin.sym} 840 180 0 1 {name=lN12 lab=sn}
C {lab_pin.sym} 800 260 0 0 {name=lN13 lab=awake}
C {lab_pin.sym} 840 260 0 1 {name=lN14 lab=gnd}
C {lab_pin.sym} 840 290 0 1 {name=lN15 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 300 0 0 {name=MPA
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.5u
}
T {pd inverter, long for low leakage asleep} -470 340 0 0 0.18 0.18 {}
C {lab_pin.sym} -480 270 0 1 {name=li1 lab=vcc}
C {lab_pin.sym} -480 300 0 1 {name=li2 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 420 0 0 {name=MNA
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
T {drives the footer gates only} -470 460 0 0 0.18 0.18 {}
C {lab_pin.sym} -480 420 0 1 {name=li3 lab=gnd}
C {lab_pin.sym} -480 450 0 1 {name=li4 lab=gnd}
N -520 300 -540 300 {}
N -540 300 -540 360 {}
N -540 360 -540 420 {}
N -540 420 -520 420 {}
N -480 330 -480 360 {}
N -480 360 -480 390 {}
N -480 360 -440 360 {}
C {lab_pin.sym} -440 360 0 1 {name=li5 lab=awake}

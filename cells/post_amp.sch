v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 -320 0 1 {name=p1 lab=vcc}
C {iopin.sym} -1300 340 0 1 {name=p2 lab=gnd}
C {ipin.sym} -1200 140 0 0 {name=p3 lab=ntail}
C {ipin.sym} -800 110 0 0 {name=p4 lab=vb_pair}
C {ipin.sym} -640 480 0 0 {name=p5 lab=pd}
C {ipin.sym} -640 570 0 0 {name=p6 lab=fast_settle}
C {ipin.sym} -100 525 0 0 {name=p7 lab=cal_en}
C {ipin.sym} -1060 50 0 0 {name=p8 lab=inp}
C {ipin.sym} 1060 50 0 1 {name=p9 lab=inn}
C {opin.sym} 80 -60 0 1 {name=p10 lab=outp}
C {opin.sym} -80 -60 0 0 {name=p11 lab=outn}
N 500 510 500 525 {lab=awake}
N 500 525 500 540 {lab=awake}
N 500 525 580 525 {lab=awake}
N -950 50 -880 50 {lab=b7}
N -880 50 -760 50 {lab=b7}
N -760 50 -640 50 {lab=b7}
N -640 50 -560 50 {lab=b7}
N -560 50 -480 50 {lab=b7}
N -480 0 -480 50 {lab=b7}
N -480 50 -360 50 {lab=b7}
N -360 0 -360 50 {lab=b7}
N -360 50 -240 50 {lab=b7}
N -240 0 -240 50 {lab=b7}
N -240 50 -120 50 {lab=b7}
N -120 0 -120 50 {lab=b7}
N 120 0 120 50 {lab=b8}
N 120 50 240 50 {lab=b8}
N 240 0 240 50 {lab=b8}
N 240 50 360 50 {lab=b8}
N 360 0 360 50 {lab=b8}
N 360 50 480 50 {lab=b8}
N 480 0 480 50 {lab=b8}
N 480 50 560 50 {lab=b8}
N 560 50 640 50 {lab=b8}
N 640 50 760 50 {lab=b8}
N 760 50 880 50 {lab=b8}
N 880 50 950 50 {lab=b8}
N -100 525 -40 525 {lab=cal_en}
N -40 480 -40 525 {lab=cal_en}
N -40 525 -40 570 {lab=cal_en}
N 0 510 0 525 {lab=cal_en_n}
N 0 525 0 540 {lab=cal_en_n}
N 0 525 80 525 {lab=cal_en_n}
N -440 30 -440 90 {lab=ep}
N -440 90 -320 90 {lab=ep}
N -320 30 -320 90 {lab=ep}
N -320 90 -200 90 {lab=ep}
N -200 30 -200 90 {lab=ep}
N -200 90 -80 90 {lab=ep}
N -80 30 -80 90 {lab=ep}
N -80 90 -40 90 {lab=ep}
N -40 90 0 90 {lab=ep}
N 0 90 0 130 {lab=ep}
N 0 90 80 90 {lab=ep}
N 80 30 80 90 {lab=ep}
N 80 90 200 90 {lab=ep}
N 200 30 200 90 {lab=ep}
N 200 90 320 90 {lab=ep}
N 320 30 320 90 {lab=ep}
N 320 90 440 90 {lab=ep}
N 440 30 440 90 {lab=ep}
N -1160 -80 -1160 -40 {lab=f7}
N -1160 -40 -1160 -10 {lab=f7}
N -1160 -10 -1160 110 {lab=f7}
N -1160 -10 -880 -10 {lab=f7}
N 880 -10 1160 -10 {lab=f8}
N 1160 -80 1160 -40 {lab=f8}
N 1160 -40 1160 -10 {lab=f8}
N 1160 -10 1160 110 {lab=f8}
N -1120 -110 -1000 -110 {lab=fb7}
N -1000 -110 -730 -110 {lab=fb7}
N -730 -240 -730 -110 {lab=fb7}
N 730 -240 730 -110 {lab=fb8}
N 730 -110 1000 -110 {lab=fb8}
N 1000 -110 1120 -110 {lab=fb8}
N -1300 340 -1160 340 {lab=gnd}
N -1160 260 -1160 340 {lab=gnd}
N -1160 340 0 340 {lab=gnd}
N -600 720 -600 750 {lab=gnd}
N -600 750 -500 750 {lab=gnd}
N -500 750 -400 750 {lab=gnd}
N -400 720 -400 750 {lab=gnd}
N 0 280 0 340 {lab=gnd}
N 0 340 1160 340 {lab=gnd}
N 1160 260 1160 340 {lab=gnd}
N 1160 340 1300 340 {lab=gnd}
N -600 600 -600 630 {lab=hard_n}
N -600 630 -600 660 {lab=hard_n}
N -600 630 -400 630 {lab=hard_n}
N -400 630 -400 660 {lab=hard_n}
N -400 630 -300 630 {lab=hard_n}
N 1010 50 1060 50 {lab=inn}
N -1060 50 -1010 50 {lab=inp}
N -600 510 -600 530 {lab=nor_mid}
N -600 530 -600 540 {lab=nor_mid}
N -670 -240 -670 -110 {lab=outn}
N -670 -110 -670 -60 {lab=outn}
N -670 -60 -440 -60 {lab=outn}
N -440 -60 -440 -30 {lab=outn}
N -440 -60 -320 -60 {lab=outn}
N -320 -60 -320 -30 {lab=outn}
N -320 -60 -280 -60 {lab=outn}
N -280 -90 -280 -60 {lab=outn}
N -280 -60 -200 -60 {lab=outn}
N -200 -60 -200 -30 {lab=outn}
N -200 -60 -80 -60 {lab=outn}
N -80 -60 -80 -30 {lab=outn}
N 80 -60 80 -30 {lab=outp}
N 80 -60 200 -60 {lab=outp}
N 200 -60 200 -30 {lab=outp}
N 200 -60 280 -60 {lab=outp}
N 280 -90 280 -60 {lab=outp}
N 280 -60 320 -60 {lab=outp}
N 320 -60 320 -30 {lab=outp}
N 320 -60 440 -60 {lab=outp}
N 440 -60 440 -30 {lab=outp}
N 440 -60 670 -60 {lab=outp}
N 670 -240 670 -110 {lab=outp}
N 670 -110 670 -60 {lab=outp}
N 400 525 460 525 {lab=pd}
N 460 480 460 525 {lab=pd}
N 460 525 460 570 {lab=pd}
N 0 190 0 210 {lab=s5}
N 0 210 0 220 {lab=s5}
N -1160 170 -1160 190 {lab=s6}
N -1160 190 -1160 200 {lab=s6}
N 1160 170 1160 190 {lab=s7}
N 1160 190 1160 200 {lab=s7}
N -800 110 -760 110 {lab=vb_pair}
N -760 110 -640 110 {lab=vb_pair}
N 640 110 760 110 {lab=vb_pair}
N 760 110 800 110 {lab=vb_pair}
N -1300 -320 -1160 -320 {lab=vcc}
N -1160 -320 -1160 -140 {lab=vcc}
N -1160 -320 -280 -320 {lab=vcc}
N -700 -150 -700 -110 {lab=vcc}
N -280 -320 -280 -150 {lab=vcc}
N -280 -320 280 -320 {lab=vcc}
N 280 -320 280 -150 {lab=vcc}
N 280 -320 1160 -320 {lab=vcc}
N 700 -150 700 -110 {lab=vcc}
N 1160 -320 1160 -140 {lab=vcc}
N 1160 -320 1300 -320 {lab=vcc}
C {sg13g2_pr/npn13G2.sym} -460 0 0 0 {name=Q7_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -440 0 0 1 {name=l1 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -340 0 0 0 {name=Q7_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -320 0 0 1 {name=l2 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -220 0 0 0 {name=Q7_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -200 0 0 1 {name=l3 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -100 0 0 0 {name=Q7_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -80 0 0 1 {name=l4 lab=gnd}
T {pair, 4 units at 0.17 mA} -470 100 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -280 -120 0 0 {name=RC7
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=4u
l=7.4u
}
T {Rc 498 ohm, 0.35 V at 0.7 mA, sets A0 near 13} -265 -210 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -980 50 3 0 {name=CF1
model=cap_cmim
spiceprefix=X
m=1
w=63.2u
l=63.2u
}
C {lab_wire.sym} -560 50 0 0 {name=l5 lab=b7}
T {CF1 6.0 pF, base shot noise and
base-bias noise fall as 1/CF1^2} -1060 70 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -760 80 2 0 {name=RB7
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=0.5u
l=76.7u
}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 80 2 1 {name=M1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {lab_pin.sym} -680 80 0 0 {name=l6 lab=hard_n}
C {lab_pin.sym} -640 80 0 1 {name=l7 lab=vcc}
T {weak base bias 40 kohm, keeps rpi||RB (CF1 + CF3) near 0.27 us} -860 150 0 0 0.18 0.18 {}
T {M1 hard on in PD and fast_settle, charges the base to vb_pair in 20 ns} -860 170 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -880 20 0 0 {name=CF3
model=cap_cmim
spiceprefix=X
m=1
w=63.2u
l=63.2u
}
T {CF3 6.0 pF, CF1/CF3 = 1 for loop gain and linearity} -1080 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} -1140 -110 0 1 {name=Q9
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_wire.sym} -1160 -40 0 0 {name=l8 lab=f7}
C {lab_pin.sym} -1160 -110 0 0 {name=l9 lab=gnd}
T {follower into CF3} -1290 -180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 140 0 0 {name=M6
model=sg13_lv_nmos
spiceprefix=X
ng=5
m=1
w=20u
l=1u
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1180 230 0 0 {name=M6F
model=sg13_lv_nmos
spiceprefix=X
ng=3
m=1
w=15u
l=0.13u
}
C {lab_wire.sym} -1160 190 0 0 {name=l10 lab=s6}
C {lab_pin.sym} -1200 230 0 0 {name=l11 lab=awake}
C {lab_pin.sym} -1160 140 0 1 {name=l12 lab=gnd}
C {lab_pin.sym} -1160 230 0 1 {name=l13 lab=gnd}
T {follower tail 0.25 mA, 5 units} -1090 135 0 0 0.18 0.18 {}
T {footer of the follower tail,
cuts its leakage asleep} -1090 245 0 0 0.18 0.18 {}
C {lab_wire.sym} -1000 -110 0 0 {name=l14 lab=fb7}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -90 1 1 {name=SF7
model=sg13_lv_pmos
spiceprefix=X
ng=8
m=1
w=40u
l=0.13u
}
C {lab_pin.sym} -700 -70 3 0 {name=l15 lab=cal_en}
C {lab_pin.sym} -700 -150 1 0 {name=l16 lab=vcc}
C {sg13g2_pr/rppd.sym} -700 -240 1 0 {name=RF7
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=76u
}
T {follower input switch, open during calibration, wide so that its
channel noise stays off the IF pins} -640 -140 0 0 0.18 0.18 {}
T {20 kohm midpoint, shorted by SF7 in operation} -640 -290 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 460 0 0 1 {name=Q8_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 440 0 0 0 {name=l17 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 340 0 0 1 {name=Q8_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 0 0 0 {name=l18 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 0 0 1 {name=Q8_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 200 0 0 0 {name=l19 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 0 0 1 {name=Q8_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 80 0 0 0 {name=l20 lab=gnd}
T {pair} 320 100 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 280 -120 0 1 {name=RC8
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=4u
l=7.4u
}
T {Rc 498 ohm} 205 -210 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 980 50 1 1 {name=CF2
model=cap_cmim
spiceprefix=X
m=1
w=63.2u
l=63.2u
}
C {lab_wire.sym} 560 50 0 1 {name=l21 lab=b8}
T {CF2 mirror of CF1} 980 70 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 760 80 2 1 {name=RB8
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=0.5u
l=76.7u
}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 80 2 0 {name=M2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {lab_pin.sym} 800 110 0 1 {name=l22 lab=vb_pair}
C {lab_pin.sym} 680 80 0 1 {name=l23 lab=hard_n}
C {lab_pin.sym} 640 80 0 0 {name=l24 lab=vcc}
T {weak base bias 40 kohm} 730 150 0 0 0.18 0.18 {}
T {M2 mirror of M1} 770 170 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 880 20 0 1 {name=CF4
model=cap_cmim
spiceprefix=X
m=1
w=63.2u
l=63.2u
}
T {CF4 mirror of CF3} 970 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1140 -110 0 0 {name=Q10
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_wire.sym} 1160 -40 0 1 {name=l25 lab=f8}
C {lab_pin.sym} 1160 -110 0 1 {name=l26 lab=gnd}
T {follower into CF4} 1190 -180 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 140 0 1 {name=M7
model=sg13_lv_nmos
spiceprefix=X
ng=5
m=1
w=20u
l=1u
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 230 0 1 {name=M7F
model=sg13_lv_nmos
spiceprefix=X
ng=3
m=1
w=15u
l=0.13u
}
C {lab_wire.sym} 1160 190 0 1 {name=l27 lab=s7}
C {lab_pin.sym} 1200 140 0 1 {name=l28 lab=ntail}
C {lab_pin.sym} 1200 230 0 1 {name=l29 lab=awake}
C {lab_pin.sym} 1160 140 0 0 {name=l30 lab=gnd}
C {lab_pin.sym} 1160 230 0 0 {name=l31 lab=gnd}
T {follower tail 0.25 mA} 990 135 0 0 0.18 0.18 {}
T {footer of the follower tail,
cuts its leakage asleep} 900 245 0 0 0.18 0.18 {}
C {lab_wire.sym} 1000 -110 0 1 {name=l32 lab=fb8}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -90 3 0 {name=SF8
model=sg13_lv_pmos
spiceprefix=X
ng=8
m=1
w=40u
l=0.13u
}
C {lab_pin.sym} 700 -70 1 1 {name=l33 lab=cal_en}
C {lab_pin.sym} 700 -150 3 1 {name=l34 lab=vcc}
C {sg13g2_pr/rppd.sym} 700 -240 3 1 {name=RF8
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=76u
}
T {follower input switch} 510 -140 0 0 0.18 0.18 {}
T {20 kohm, each pin supplies one follower base current in both states} 200 -290 0 0 0.18 0.18 {}
C {lab_wire.sym} -40 90 0 0 {name=l35 lab=ep}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=M5
model=sg13_lv_nmos
spiceprefix=X
ng=27
m=1
w=108u
l=1u
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 250 0 0 {name=M5F
model=sg13_lv_nmos
spiceprefix=X
ng=12
m=1
w=60u
l=0.13u
}
C {lab_wire.sym} 0 210 0 0 {name=l36 lab=s5}
C {lab_pin.sym} -40 160 0 0 {name=l37 lab=ntail}
C {lab_pin.sym} -40 250 0 0 {name=l38 lab=awake}
C {lab_pin.sym} 0 160 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 0 250 0 1 {name=l40 lab=gnd}
T {pair tail 1.4 mA, 27 units, for output IP3 within the collectors' headroom at slow} 60 140 0 0 0.18 0.18 {}
T {footer of the pair tail, cuts its leakage asleep} 60 270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -230 3 0 {name=SB
model=sg13_lv_pmos
spiceprefix=X
ng=2
m=1
w=10u
l=0.13u
}
C {lab_pin.sym} -30 -250 0 0 {name=l41 lab=fb7}
C {lab_pin.sym} 30 -250 0 1 {name=l42 lab=fb8}
C {lab_pin.sym} 0 -210 3 0 {name=l43 lab=cal_en_n}
C {lab_pin.sym} 0 -250 1 0 {name=l44 lab=vcc}
T {During calibration both followers see the IF midpoint,
so each free plate already carries its own follower offset and reconnection leaves no step.
SB 10u (about 200 ohm) against RF7/RF8, so that under 0.3% of a trim step reaches the bases during the search.} -330 -420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 480 0 0 {name=MP1
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 570 0 0 {name=MP2
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=2u
l=0.13u
}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 690 0 0 {name=MN1
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 690 0 0 {name=MN2
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} -640 690 0 0 {name=l45 lab=pd}
C {lab_pin.sym} -440 690 0 0 {name=l46 lab=fast_settle}
C {lab_pin.sym} -600 450 1 0 {name=l47 lab=vcc}
C {lab_wire.sym} -600 530 0 0 {name=l48 lab=nor_mid}
C {lab_pin.sym} -300 630 0 1 {name=l49 lab=hard_n}
C {lab_pin.sym} -500 750 3 0 {name=l50 lab=gnd}
C {lab_pin.sym} -600 480 0 1 {name=l51 lab=vcc}
C {lab_pin.sym} -600 570 0 1 {name=l52 lab=vcc}
C {lab_pin.sym} -600 690 0 1 {name=l53 lab=gnd}
C {lab_pin.sym} -400 690 0 1 {name=l54 lab=gnd}
T {NOR} -560 430 0 0 0.18 0.18 {}
T {NOR} -560 600 0 0 0.18 0.18 {}
T {NOR of pd and fast_settle} -780 770 0 0 0.18 0.18 {}
T {NOR} -360 720 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 480 0 0 {name=MP3
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.13u
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 570 0 0 {name=MN3
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 80 525 0 1 {name=l55 lab=cal_en_n}
C {lab_pin.sym} 0 450 1 0 {name=l56 lab=vcc}
C {lab_pin.sym} 0 600 3 0 {name=l57 lab=gnd}
C {lab_pin.sym} 0 480 0 1 {name=l58 lab=vcc}
C {lab_pin.sym} 0 570 0 1 {name=l59 lab=gnd}
T {inverter of cal_en} -20 410 0 0 0.18 0.18 {}
T {inverter of cal_en (MN3, MP3)} -20 630 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 480 0 0 {name=MPA
model=sg13_lv_pmos
spiceprefix=X
ng=1
m=1
w=1u
l=0.5u
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 570 0 0 {name=MNA
model=sg13_lv_nmos
spiceprefix=X
ng=1
m=1
w=0.5u
l=0.13u
}
C {lab_pin.sym} 400 525 0 0 {name=l60 lab=pd}
C {lab_pin.sym} 580 525 0 1 {name=l61 lab=awake}
C {lab_pin.sym} 500 450 1 0 {name=l62 lab=vcc}
C {lab_pin.sym} 500 600 3 0 {name=l63 lab=gnd}
C {lab_pin.sym} 500 480 0 1 {name=l64 lab=vcc}
C {lab_pin.sym} 500 570 0 1 {name=l65 lab=gnd}
T {inverter of pd, long for low leakage asleep} 480 410 0 0 0.18 0.18 {}
T {inverter of pd for the footers} 480 630 0 0 0.18 0.18 {}

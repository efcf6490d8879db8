v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=lo_bp}
C {ipin.sym} -400 100 0 0 {name=p2 lab=lo_bn}
C {ipin.sym} -400 260 0 0 {name=p3 lab=vb_quad}
C {opin.sym} 40 500 0 1 {name=p4 lab=qi_p}
C {opin.sym} 440 500 0 1 {name=p5 lab=qi_n}
C {opin.sym} 640 500 0 1 {name=p6 lab=qq_p}
C {opin.sym} 240 500 0 1 {name=p7 lab=qq_n}
C {iopin.sym} -400 420 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -300 -130 0 0 {name=CCP
model=cap_cmim
spiceprefix=X
m=1
w=60u
l=60u
}
T {5.4 pF coupling, 33 ohm at 905 MHz} -280 -140 0 0 0.18 0.18 {}
N -400 -100 -300 -100 {}
C {sg13g2_pr/rppd.sym} -200 -130 0 0 {name=RBP
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=16u
}
T {4.2 kohm from vb_quad, light on the network input} -180 -140 0 0 0.18 0.18 {}
C {lab_pin.sym} -200 -160 0 0 {name=l1 lab=vb_quad}
N -300 -160 -300 -180 {}
N -300 -180 -120 -180 {}
N -200 -100 -200 -80 {}
N -200 -80 -120 -80 {}
N -120 -180 -120 -80 {}
C {lab_pin.sym} -120 -80 0 1 {name=l2 lab=drive_p}
C {sg13g2_pr/cap_cmim.sym} -300 70 0 0 {name=CCN
model=cap_cmim
spiceprefix=X
m=1
w=60u
l=60u
}
T {as CCP} -280 60 0 0 0.18 0.18 {}
N -400 100 -300 100 {}
C {sg13g2_pr/rppd.sym} -200 70 0 0 {name=RBN
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=16u
}
T {as RBP} -180 60 0 0 0.18 0.18 {}
C {lab_pin.sym} -200 40 0 0 {name=l3 lab=vb_quad}
N -300 40 -300 20 {}
N -300 20 -120 20 {}
N -200 100 -200 120 {}
N -200 120 -120 120 {}
N -120 20 -120 120 {}
C {lab_pin.sym} -120 120 0 1 {name=l4 lab=drive_n}
C {sg13g2_pr/cap_cmim.sym} -300 290 0 0 {name=CDEC
model=cap_cmim
spiceprefix=X
m=1
w=40u
l=40u
}
T {2.4 pF decoupling of the quad bias line} -280 280 0 0 0.18 0.18 {}
N -400 260 -300 260 {}
C {lab_pin.sym} -300 320 0 0 {name=l5 lab=gnd}
C {sg13g2_pr/rppd.sym} 40 100 0 0 {name=R10
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=3.08u
}
T {850 ohm, pole near 800 MHz with C10} 60 90 0 0 0.18 0.18 {}
C {lab_pin.sym} 40 70 0 0 {name=l6 lab=drive_p}
C {sg13g2_pr/cap_cmim.sym} 120 200 0 0 {name=C10
model=cap_cmim
spiceprefix=X
m=1
w=12.5u
l=12.5u
}
T {236 fF} 140 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 120 170 0 1 {name=l7 lab=drive_n}
N 40 130 40 250 {}
N 40 250 40 270 {}
N 120 230 120 250 {}
N 120 250 40 250 {}
C {lab_pin.sym} 40 250 0 0 {name=l8 lab=mid0}
C {sg13g2_pr/rppd.sym} 40 300 0 0 {name=R20
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=4.72u
}
T {1.27 kohm, pole near 1.02 GHz, above stage 1 to load it less} 60 290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 120 400 0 0 {name=C20
model=cap_cmim
spiceprefix=X
m=1
w=9u
l=9u
}
T {123 fF} 140 390 0 0 0.18 0.18 {}
C {lab_pin.sym} 120 370 0 1 {name=l9 lab=mid3}
N 40 330 40 450 {}
N 40 450 40 500 {}
N 120 430 120 450 {}
N 120 450 40 450 {}
C {sg13g2_pr/rppd.sym} 240 100 0 0 {name=R11
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=3.08u
}
T {as R10} 260 90 0 0 0.18 0.18 {}
C {lab_pin.sym} 240 70 0 0 {name=l10 lab=drive_p}
C {sg13g2_pr/cap_cmim.sym} 320 200 0 0 {name=C11
model=cap_cmim
spiceprefix=X
m=1
w=12.5u
l=12.5u
}
T {as C10} 340 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 170 0 1 {name=l11 lab=drive_p}
N 240 130 240 250 {}
N 240 250 240 270 {}
N 320 230 320 250 {}
N 320 250 240 250 {}
C {lab_pin.sym} 240 250 0 0 {name=l12 lab=mid1}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=R21
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=4.72u
}
T {as R20} 260 290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=C21
model=cap_cmim
spiceprefix=X
m=1
w=9u
l=9u
}
T {as C20} 340 390 0 0 0.18 0.18 {}
C {lab_pin.sym} 320 370 0 1 {name=l13 lab=mid0}
N 240 330 240 450 {}
N 240 450 240 500 {}
N 320 430 320 450 {}
N 320 450 240 450 {}
C {sg13g2_pr/rppd.sym} 440 100 0 0 {name=R12
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=3.08u
}
T {as R10} 460 90 0 0 0.18 0.18 {}
C {lab_pin.sym} 440 70 0 0 {name=l14 lab=drive_n}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=C12
model=cap_cmim
spiceprefix=X
m=1
w=12.5u
l=12.5u
}
T {as C10} 540 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 520 170 0 1 {name=l15 lab=drive_p}
N 440 130 440 250 {}
N 440 250 440 270 {}
N 520 230 520 250 {}
N 520 250 440 250 {}
C {lab_pin.sym} 440 250 0 0 {name=l16 lab=mid2}
C {sg13g2_pr/rppd.sym} 440 300 0 0 {name=R22
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=4.72u
}
T {as R20} 460 290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=C22
model=cap_cmim
spiceprefix=X
m=1
w=9u
l=9u
}
T {as C20} 540 390 0 0 0.18 0.18 {}
C {lab_pin.sym} 520 370 0 1 {name=l17 lab=mid1}
N 440 330 440 450 {}
N 440 450 440 500 {}
N 520 430 520 450 {}
N 520 450 440 450 {}
C {sg13g2_pr/rppd.sym} 640 100 0 0 {name=R13
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=3.08u
}
T {as R10} 660 90 0 0 0.18 0.18 {}
C {lab_pin.sym} 640 70 0 0 {name=l18 lab=drive_n}
C {sg13g2_pr/cap_cmim.sym} 720 200 0 0 {name=C13
model=cap_cmim
spiceprefix=X
m=1
w=12.5u
l=12.5u
}
T {as C10} 740 190 0 0 0.18 0.18 {}
C {lab_pin.sym} 720 170 0 1 {name=l19 lab=drive_n}
N 640 130 640 250 {}
N 640 250 640 270 {}
N 720 230 720 250 {}
N 720 250 640 250 {}
C {lab_pin.sym} 640 250 0 0 {name=l20 lab=mid3}
C {sg13g2_pr/rppd.sym} 640 300 0 0 {name=R23
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=4.72u
}
T {as R20} 660 290 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=C23
model=cap_cmim
spiceprefix=X
m=1
w=9u
l=9u
}
T {as C20} 740 390 0 0 0.18 0.18 {}
C {lab_pin.sym} 720 370 0 1 {name=l21 lab=mid2}
N 640 330 640 450 {}
N 640 450 640 500 {}
N 720 430 720 450 {}
N 720 450 640 450 {}

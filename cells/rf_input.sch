v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=rf_p}
C {ipin.sym} -200 40 0 0 {name=p2 lab=rf_n}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vb_pair}
C {opin.sym} -200 120 0 0 {name=p4 lab=bp}
C {opin.sym} -200 160 0 0 {name=p5 lab=bn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CINP
model=cap_cmim
spiceprefix=X
m=1
w=82u
l=82u
}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=rf_p}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=bp}
T {10 pF coupling, 17 ohm at 915 MHz} 130 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CINN
model=cap_cmim
spiceprefix=X
m=1
w=82u
l=82u
}
C {lab_pin.sym} 360 -30 0 0 {name=l3 lab=rf_n}
C {lab_pin.sym} 360 30 0 0 {name=l4 lab=bn}
T {10 pF coupling} 390 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=RTP
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=10u
l=1.65u
}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=bp}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=vb_pair}
T {termination 50 ohm to the pair bias line} 650 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=RTN
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=10u
l=1.65u
}
C {lab_pin.sym} 880 -30 0 0 {name=l7 lab=bn}
C {lab_pin.sym} 880 30 0 0 {name=l8 lab=vb_pair}
T {termination 50 ohm} 910 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=CDEC
model=cap_cmim
spiceprefix=X
m=1
w=60u
l=60u
}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 lab=vb_pair}
C {lab_pin.sym} 1140 30 0 0 {name=l10 lab=gnd}
T {5.4 pF decoupling, common-mode return of the terminations} 1170 40 0 0 0.18 0.18 {}

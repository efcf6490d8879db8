v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=lo_p}
C {ipin.sym} -200 40 0 0 {name=p2 lab=lo_n}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vb_quad}
C {opin.sym} -200 120 0 0 {name=p4 lab=qp}
C {opin.sym} -200 160 0 0 {name=p5 lab=qn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CLP
model=cap_cmim
spiceprefix=X
m=1
w=36u
l=36u
}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=lo_p}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=qp}
T {1.9 pF coupling, ten times the quad base load} 130 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CLN
model=cap_cmim
spiceprefix=X
m=1
w=36u
l=36u
}
C {lab_pin.sym} 360 -30 0 0 {name=l3 lab=lo_n}
C {lab_pin.sym} 360 30 0 0 {name=l4 lab=qn}
T {1.9 pF coupling} 390 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=RLP
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=7u
}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=qp}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=vb_quad}
T {1.9 kohm base bias, corner 44 MHz} 650 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=RLN
model=rppd
spiceprefix=X
b=0
m=1
body=gnd
w=1u
l=7u
}
C {lab_pin.sym} 880 -30 0 0 {name=l7 lab=qn}
C {lab_pin.sym} 880 30 0 0 {name=l8 lab=vb_quad}
T {1.9 kohm base bias} 910 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1140 0 0 0 {name=CSP
model=cap_cmim
spiceprefix=X
m=1
w=36u
l=36u
}
C {lab_pin.sym} 1140 -30 0 0 {name=l9 lab=qp}
C {lab_pin.sym} 1140 30 0 0 {name=l10 lab=gnd}
T {with CLP halves the LO at the base, so the base stays within 0.3 V of the collector at slow} 1170 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CSN
model=cap_cmim
spiceprefix=X
m=1
w=36u
l=36u
}
C {lab_pin.sym} 1400 -30 0 0 {name=l11 lab=qn}
C {lab_pin.sym} 1400 30 0 0 {name=l12 lab=gnd}
T {divider with CLN} 1430 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 100 220 0 0 {name=CDEC
model=cap_cmim
spiceprefix=X
m=1
w=40u
l=40u
}
C {lab_pin.sym} 100 190 0 0 {name=l13 lab=vb_quad}
C {lab_pin.sym} 100 250 0 0 {name=l14 lab=gnd}
T {2.4 pF decoupling of the quad bias line} 130 260 0 0 0.18 0.18 {}

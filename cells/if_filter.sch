v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 40 0 0 {name=p2 lab=op}
C {iopin.sym} -200 80 0 0 {name=p3 lab=on}
C {iopin.sym} -200 120 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/rsil.sym} 100 0 0 0 {name=R3
model=rsil
spiceprefix=X
b=0
m=1
body=gnd
w=2u
l=115u
}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=op}
T {quad load 403 ohm of rsil, 0.4 V at 1 mA. Its 3100 ppm/K lifts the gain hot, where the core loses it, and lowers it cold, where IIP3 is short} 130 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 360 0 0 0 {name=R4
model=rsil
spiceprefix=X
b=0
m=1
body=gnd
w=2u
l=115u
}
C {lab_pin.sym} 360 -30 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 360 30 0 0 {name=l4 lab=on}
T {quad load, mirror of R3} 390 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=C3
model=cap_cmim
spiceprefix=X
m=1
w=43u
l=43u
}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=op}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=on}
T {2.8 pF across, IF pole near 70 MHz} 650 40 0 0 0.18 0.18 {}

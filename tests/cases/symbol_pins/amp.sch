v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcc}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 80 0 0 {name=p3 lab=inn}
C {opin.sym} -200 120 0 0 {name=p4 lab=out}

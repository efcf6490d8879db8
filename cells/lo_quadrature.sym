v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 0 60 0 80 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 70 -30 90 -30 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
L 4 70 30 90 30 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=lo_bp dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=lo_bn dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=vb_quad dir=in}
B 5 87.5 -32.5 92.5 -27.5 {name=qi_p dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=qi_n dir=out}
B 5 87.5 7.5 92.5 12.5 {name=qq_p dir=out}
B 5 87.5 27.5 92.5 32.5 {name=qq_n dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
T {lo_bp} -65 -26 0 0 0.2 0.2 {}
T {lo_bn} -65 -6 0 0 0.2 0.2 {}
T {vb_quad} -65 14 0 0 0.2 0.2 {}
T {qi_p} 65 -36 0 1 0.2 0.2 {}
T {qi_n} 65 -16 0 1 0.2 0.2 {}
T {qq_p} 65 4 0 1 0.2 0.2 {}
T {qq_n} 65 24 0 1 0.2 0.2 {}
T {gnd} 5 44 0 0 0.2 0.2 {}
T {@symname} -10 -80 0 1 0.25 0.25 {}
T {@name} 10 -78 0 0 0.2 0.2 {}

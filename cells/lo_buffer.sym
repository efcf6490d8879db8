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
L 4 0 -60 0 -80 {}
L 4 0 60 0 80 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 -90 30 -70 30 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=ntail dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=pd dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=lo_p dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=lo_n dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=lo_bp dir=out}
B 5 87.5 7.5 92.5 12.5 {name=lo_bn dir=out}
T {vcc} 5 -60 0 0 0.2 0.2 {}
T {gnd} 5 44 0 0 0.2 0.2 {}
T {ntail} -65 -36 0 0 0.2 0.2 {}
T {pd} -65 -16 0 0 0.2 0.2 {}
T {lo_p} -65 4 0 0 0.2 0.2 {}
T {lo_n} -65 24 0 0 0.2 0.2 {}
T {lo_bp} 65 -16 0 1 0.2 0.2 {}
T {lo_bn} 65 4 0 1 0.2 0.2 {}
T {@symname} -10 -80 0 1 0.25 0.25 {}
T {@name} 10 -78 0 0 0.2 0.2 {}

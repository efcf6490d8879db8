v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 0 -70 0 -90 {}
L 4 0 70 0 90 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vcc dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=gnd dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ntail dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=pd dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=e1 dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=e2 dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=x dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=y dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=c1 dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=c2 dir=inout}
T {ntail} -55 -16 0 0 0.2 0.2 {}
T {pd} -55 4 0 0 0.2 0.2 {}
T {e1} 55 -56 0 1 0.2 0.2 {}
T {e2} 55 -36 0 1 0.2 0.2 {}
T {x} 55 -16 0 1 0.2 0.2 {}
T {y} 55 4 0 1 0.2 0.2 {}
T {c1} 55 24 0 1 0.2 0.2 {}
T {c2} 55 44 0 1 0.2 0.2 {}
T {vcc} 5 -70 0 0 0.2 0.2 {}
T {gnd} 5 54 0 0 0.2 0.2 {}
T {@symname} -10 -90 0 1 0.25 0.25 {}
T {@name} 10 -88 0 0 0.2 0.2 {}

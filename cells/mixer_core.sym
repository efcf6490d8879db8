v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 -70 80 -70 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 60 70 80 70 {}
L 4 0 90 0 110 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=bp dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=bn dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=lo_p dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=lo_n dir=in}
B 5 77.5 -72.5 82.5 -67.5 {name=c1 dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=c2 dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=e1 dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=e2 dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=x dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=y dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=op dir=out}
B 5 77.5 67.5 82.5 72.5 {name=on dir=out}
B 5 -2.5 107.5 2.5 112.5 {name=gnd dir=inout}
T {bp} -55 -36 0 0 0.2 0.2 {}
T {bn} -55 -16 0 0 0.2 0.2 {}
T {lo_p} -55 4 0 0 0.2 0.2 {}
T {lo_n} -55 24 0 0 0.2 0.2 {}
T {c1} 55 -76 0 1 0.2 0.2 {}
T {c2} 55 -56 0 1 0.2 0.2 {}
T {e1} 55 -36 0 1 0.2 0.2 {}
T {e2} 55 -16 0 1 0.2 0.2 {}
T {x} 55 4 0 1 0.2 0.2 {}
T {y} 55 24 0 1 0.2 0.2 {}
T {op} 55 44 0 1 0.2 0.2 {}
T {on} 55 64 0 1 0.2 0.2 {}
T {gnd} 5 74 0 0 0.2 0.2 {}
T {@symname} -10 -110 0 1 0.25 0.25 {}
T {@name} 10 -108 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 0 -50 0 -70 {}
L 4 0 50 0 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vcc dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=gnd dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=pd dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=ntail dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=vb_pair dir=out}
B 5 77.5 7.5 82.5 12.5 {name=vb_quad dir=out}
B 5 77.5 27.5 82.5 32.5 {name=sense dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=loop_in dir=in}
T {pd} -55 -16 0 0 0.2 0.2 {}
T {loop_in} -55 4 0 0 0.2 0.2 {}
T {ntail} 55 -36 0 1 0.2 0.2 {}
T {vb_pair} 55 -16 0 1 0.2 0.2 {}
T {vb_quad} 55 4 0 1 0.2 0.2 {}
T {sense} 55 24 0 1 0.2 0.2 {}
T {vcc} 5 -50 0 0 0.2 0.2 {}
T {gnd} 5 34 0 0 0.2 0.2 {}
T {@symname} -10 -70 0 1 0.25 0.25 {}
T {@name} 10 -68 0 0 0.2 0.2 {}

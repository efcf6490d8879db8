v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rf_p dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=rf_n dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vb_pair dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=bp dir=out}
B 5 77.5 7.5 82.5 12.5 {name=bn dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
T {rf_p} -55 -26 0 0 0.2 0.2 {}
T {rf_n} -55 -6 0 0 0.2 0.2 {}
T {vb_pair} -55 14 0 0 0.2 0.2 {}
T {bp} 55 -16 0 1 0.2 0.2 {}
T {bn} 55 4 0 1 0.2 0.2 {}
T {gnd} 5 24 0 0 0.2 0.2 {}
T {@symname} -10 -60 0 1 0.25 0.25 {}
T {@name} 10 -58 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 0 -30 0 -50 {}
L 4 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vcc dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=op dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=on dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=gnd dir=inout}
T {op} 55 -16 0 1 0.2 0.2 {}
T {on} 55 4 0 1 0.2 0.2 {}
T {vcc} 5 -30 0 0 0.2 0.2 {}
T {gnd} 5 14 0 0 0.2 0.2 {}
T {@symname} -10 -50 0 1 0.25 0.25 {}
T {@name} 10 -48 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vcc dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=inn dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=inp dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {@symname} -10 -60 0 1 0.25 0.25 {}
T {@name} 10 -58 0 0 0.2 0.2 {}

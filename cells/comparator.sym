v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -80 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vcc dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ntail dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=strobe dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=comp_en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=comp dir=out}
T {ntail} -55 -46 0 0 0.2 0.2 {}
T {inp} -55 -26 0 0 0.2 0.2 {}
T {inn} -55 -6 0 0 0.2 0.2 {}
T {strobe} -55 14 0 0 0.2 0.2 {}
T {comp_en} -55 34 0 0 0.2 0.2 {}
T {comp} 55 -6 0 1 0.2 0.2 {}
T {vcc} 5 -60 0 0 0.2 0.2 {}
T {gnd} 5 44 0 0 0.2 0.2 {}
T {@symname} -10 -80 0 1 0.25 0.25 {}
T {@name} 10 -78 0 0 0.2 0.2 {}

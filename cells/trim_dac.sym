v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 0 -80 0 -100 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vcc dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ntail dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=b0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=b1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=b2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=b3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=b4 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=half dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=outp dir=out}
B 5 77.5 7.5 82.5 12.5 {name=outn dir=out}
T {ntail} -55 -66 0 0 0.2 0.2 {}
T {b0} -55 -46 0 0 0.2 0.2 {}
T {b1} -55 -26 0 0 0.2 0.2 {}
T {b2} -55 -6 0 0 0.2 0.2 {}
T {b3} -55 14 0 0 0.2 0.2 {}
T {b4} -55 34 0 0 0.2 0.2 {}
T {half} -55 54 0 0 0.2 0.2 {}
T {outp} 55 -16 0 1 0.2 0.2 {}
T {outn} 55 4 0 1 0.2 0.2 {}
T {vcc} 5 -80 0 0 0.2 0.2 {}
T {gnd} 5 64 0 0 0.2 0.2 {}
T {@symname} -10 -100 0 1 0.25 0.25 {}
T {@name} 10 -98 0 0 0.2 0.2 {}

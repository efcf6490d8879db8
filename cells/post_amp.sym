v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 80 {}
L 4 -70 80 70 80 {}
L 4 -70 -80 -70 80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 -90 60 -70 60 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
L 4 0 -80 0 -100 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vcc dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
B 5 -92.5 -62.5 -87.5 -57.5 {name=ntail dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=vb_pair dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=pd dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=fast_settle dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=cal_en dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=inp dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=inn dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=outp dir=out}
B 5 87.5 7.5 92.5 12.5 {name=outn dir=out}
T {ntail} -65 -66 0 0 0.2 0.2 {}
T {vb_pair} -65 -46 0 0 0.2 0.2 {}
T {pd} -65 -26 0 0 0.2 0.2 {}
T {fast_settle} -65 -6 0 0 0.2 0.2 {}
T {cal_en} -65 14 0 0 0.2 0.2 {}
T {inp} -65 34 0 0 0.2 0.2 {}
T {inn} -65 54 0 0 0.2 0.2 {}
T {outp} 65 -16 0 1 0.2 0.2 {}
T {outn} 65 4 0 1 0.2 0.2 {}
T {vcc} 5 -80 0 0 0.2 0.2 {}
T {gnd} 5 64 0 0 0.2 0.2 {}
T {@symname} -10 -100 0 1 0.25 0.25 {}
T {@name} 10 -98 0 0 0.2 0.2 {}

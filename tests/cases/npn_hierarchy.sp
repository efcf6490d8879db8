npn hierarchy: two levels, a shared emitter net and a grounded emitter
.subckt pair vcc c1 c2 tail gnd
xq1 c1 b1 tail gnd npn13G2 Nx=1
xq2 c2 b2 tail gnd npn13G2 Nx=1
r1 vcc b1 1k
r2 vcc b2 1k
.ends
.subckt block vcc out gnd
xp vcc out mid e gnd pair
xq3 vcc mid gnd gnd npn13G2
+ Nx=2
rm mid gnd 1k
re e gnd 100
.ends
vcc vcc 0 1.5
xdut vcc out 0 block
xother vcc o2 0 block
.end

.subckt cell vcc out gnd
xq1 out vcc e gnd npn13G2 Nx=1
re e gnd 1k
.ends

* Loads of the bias cell's outputs in the macro: the tail gates, about 140 units with their drains fed from vcc, and
* the pair and quad base lines with their decoupling. Base currents follow the tails, so tail-gate devices draw them.
.subckt bias_loads vcc gnd ntail vb_pair vb_quad
xtails tail_drain ntail gnd gnd sg13_lv_nmos w=560u l=1u ng=140 m=1
xrtails vcc tail_drain gnd rppd w=20u l=10.7u b=0 m=1
xbase_pair vb_pair ntail gnd gnd sg13_lv_nmos w=3.2u l=1u ng=1 m=1
xdec_pair vb_pair gnd cap_cmim w=60u l=60u m=1
xbase_quad vb_quad ntail gnd gnd sg13_lv_nmos w=0.4u l=1u ng=1 m=1
xdec_quad vb_quad gnd cap_cmim w=40u l=40u m=1
.ends

* SOURCES AND LOADS AT THE MACRO'S PINS

* RF source: two 50 ohm halves in antiphase. emf is the open-circuit peak of each half, so the available power is
* emf^2 / (2 x 100 ohm). A second tone is added when emf2 is not zero, and acm drives both halves in antiphase in
* .ac and .noise runs.
.subckt rf_source rf_p rf_n params: emf=0 freq=915meg emf2=0 freq2=917meg acm=0
vp1 sp1 0 dc 0 ac {acm} sin(0 {emf} {freq})
vp2 sp sp1 sin(0 {emf2} {freq2})
vn1 sn1 0 dc 0 ac {acm} 180 sin(0 {-emf} {freq})
vn2 sn sn1 sin(0 {-emf2} {freq2})
rp sp rf_p 50
rn sn rf_n 50
.ends

* RF tone switched on while enable is high
.subckt rf_gated rf_p rf_n enable params: emf=0 freq=915meg
bp sp 0 v = (v(enable) > {vdd} / 2 ? {emf} * sin(2 * pi * {freq} * time) : 0)
bn sn 0 v = -v(sp)
rp sp rf_p 50
rn sn rf_n 50
.ends

* LO: 905 MHz, 0.4 Vpp open circuit a pin, flat tops and 110 ps edges (10 to 90%)
* A smooth source has no breakpoints, which keeps the time step at the bound that each deck sets.
.subckt lo_source lo_p lo_n
bp sp 0 v = 0.2 * tanh(3.5 * sin(2 * pi * 905meg * time))
bn sn 0 v = -v(sp)
rp sp lo_p 50
rn sn lo_n 50
.ends

* quiet source, 50 ohm from each pin to ground
.subckt port_quiet p n
rp p 0 50
rn n 0 50
.ends

* IF load
.subckt if_load if_p if_n
rl if_p if_n 10k
cl if_p if_n 1p
.ends

core_gm: conversion transconductance of the mixer core at 915 MHz, quad held
.include $ROOT/spice/wire_loads.sp
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/rf_input.spice
.include $ROOT/build/netlist/lo_input.spice
.include $ROOT/build/netlist/core_tail.spice
.include $ROOT/build/netlist/if_filter.spice
.include $ROOT/benches/ports.sp

vcc vcc 0 {vdd}
vpd pd 0 0

* core and its neighbours, wired as in the macro
xbias vcc 0 pd ntail vb_pair vb_quad bias_loop bias_loop bias
xrf rf_p rf_n vb_pair bp bn 0 rf_input
xlo lo_p lo_n vb_quad qp qn 0 lo_input
xcore bp bn qp qn c1 c2 e1 e2 x y op on 0 mixer_core
xtail vcc 0 ntail pd e1 e2 x y c1 c2 core_tail
xfilter vcc op on 0 if_filter

* estimated wire loads of the neighbours; the core brings its own from extraction
xwl_bias ntail vb_pair vb_quad 0 wl_bias
xwl_rf bp bn 0 wl_rf_input
xwl_lo qp qn 0 wl_lo_input
xwl_tail ntail 0 wl_core_tail
xwl_filter op on 0 wl_if_filter

* RF from 50 ohm per pin, LO pins at DC through 50 ohm
xsource rf_p rf_n rf_source acm=1
xlo_port lo_p lo_n port_quiet

* quad held with Q3/Q6 on: 160 uA through the 1.9 kohm base resistors puts the LO bases 0.3 V apart
iqp 0 qp dc 160u
iqn qn 0 dc 160u

* differential test current into the quad collectors, off for the first run
itp 0 op dc 0 ac 0
itn 0 on dc 0 ac 0

.control
ac lin 1 915meg 915meg
let transfer = (v(op) - v(on)) / (v(bp) - v(bn))
alter v.xsource.vp1 ac = 0
alter v.xsource.vn1 ac = 0
alter itp ac = 1
alter itn ac = -1
ac lin 1 915meg 915meg
let load = v(op) - v(on)
let gm_ms = 1000 * mag(ac1.transfer / load)
print gm_ms
.endc
.end

iq_wake: I/Q macro from power-down, both searches with the LO running, RF tone from ready
.include $ROOT/spice/mixer_iq.sp
.include $ROOT/benches/ports.sp

* Power-on with pd high, then pd falls at 0.2 us, as in the single macro's wake bench
vcc vcc 0 pwl(0 0 0.1u {vdd})
vpd spd 0 pwl(0 0 0.1u {vdd} 0.2u {vdd} 0.201u 0)
rpd spd pd 50
vrst srst 0 pwl(0 0 0.15u 0 0.151u {vdd})
rrst srst rst_n 50
vclk sclk 0 pulse(0 {vdd} 160n 1n 1n 24n 50n)
rclk sclk clk 50
xdut vcc 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd clk rst_n ready mixer_iq

* RF: -30 dBm available, switched on by ready
xrf rf_p rf_n ready rf_gated emf=14.14m
xlo lo_p lo_n lo_source
xloadi ifi_p ifi_n if_load
xloadq ifq_p ifq_n if_load

* As in the single macro's wake bench, the tolerance is what the gain within 1 dB needs.
.options reltol=3e-3

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* the pins, the codes and the collector and emitter of every npn
save vcc#branch v(pd) v(ready) v(rf_p) v(rf_n) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(vcc)
+ v(xdut.trim_i0) v(xdut.trim_i1) v(xdut.trim_i2) v(xdut.trim_i3) v(xdut.trim_i4)
+ v(xdut.trim_q0) v(xdut.trim_q1) v(xdut.trim_q2) v(xdut.trim_q3) v(xdut.trim_q4)
+ v(xdut.xanalog.bias_loop) v(xdut.xanalog.xbias.q2_collector) v(xdut.xanalog.xbias.q2_emitter)
+ v(xdut.xanalog.xbias.replica) v(xdut.xanalog.lo_bp) v(xdut.xanalog.lo_bn)
+ v(xdut.xanalog.xi.c1) v(xdut.xanalog.xi.c2) v(xdut.xanalog.xi.e1) v(xdut.xanalog.xi.e2)
+ v(xdut.xanalog.xi.on) v(xdut.xanalog.xi.op) v(xdut.xanalog.xi.x) v(xdut.xanalog.xi.y)
+ v(xdut.xanalog.xi.xcomp.collector_a) v(xdut.xanalog.xi.xcomp.collector_b) v(xdut.xanalog.xi.xcomp.emitter)
+ v(xdut.xanalog.xi.xpost.ep) v(xdut.xanalog.xi.xpost.f7) v(xdut.xanalog.xi.xpost.f8)
+ v(xdut.xanalog.xq.c1) v(xdut.xanalog.xq.c2) v(xdut.xanalog.xq.e1) v(xdut.xanalog.xq.e2)
+ v(xdut.xanalog.xq.on) v(xdut.xanalog.xq.op) v(xdut.xanalog.xq.x) v(xdut.xanalog.xq.y)
+ v(xdut.xanalog.xq.xcomp.collector_a) v(xdut.xanalog.xq.xcomp.collector_b) v(xdut.xanalog.xq.xcomp.emitter)
+ v(xdut.xanalog.xq.xpost.ep) v(xdut.xanalog.xq.xpost.f7) v(xdut.xanalog.xq.xpost.f8)
* ready rises near 2.26 us, as in the single macro, and each channel's gain is read over the last 0.2 us.
tran 50p 2.7u 0 50p

* supply power once both channels are calibrated, with the logic clocking
meas tran supply avg i(vcc) from=2.5u to=2.7u
let power_mw = -supply * v(vcc)[length(v(vcc)) - 1] * 1000
print power_mw

wrdata iq_wake.txt v(pd) v(ready) v(rf_p) v(rf_n) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(vcc) v(xdut.trim_i0) v(xdut.trim_i1)
+ v(xdut.trim_i2) v(xdut.trim_i3) v(xdut.trim_i4) v(xdut.trim_q0) v(xdut.trim_q1) v(xdut.trim_q2)
+ v(xdut.trim_q3) v(xdut.trim_q4) v(xdut.xanalog.bias_loop) v(xdut.xanalog.xbias.q2_collector)
+ v(xdut.xanalog.xbias.q2_emitter) v(xdut.xanalog.xbias.replica) v(xdut.xanalog.lo_bp) v(xdut.xanalog.lo_bn)
+ v(xdut.xanalog.xi.c1) v(xdut.xanalog.xi.c2)
+ v(xdut.xanalog.xi.e1) v(xdut.xanalog.xi.e2) v(xdut.xanalog.xi.on) v(xdut.xanalog.xi.op) v(xdut.xanalog.xi.x)
+ v(xdut.xanalog.xi.y) v(xdut.xanalog.xi.xcomp.collector_a) v(xdut.xanalog.xi.xcomp.collector_b)
+ v(xdut.xanalog.xi.xcomp.emitter) v(xdut.xanalog.xi.xpost.ep) v(xdut.xanalog.xi.xpost.f7)
+ v(xdut.xanalog.xi.xpost.f8) v(xdut.xanalog.xq.c1) v(xdut.xanalog.xq.c2) v(xdut.xanalog.xq.e1)
+ v(xdut.xanalog.xq.e2) v(xdut.xanalog.xq.on) v(xdut.xanalog.xq.op) v(xdut.xanalog.xq.x) v(xdut.xanalog.xq.y)
+ v(xdut.xanalog.xq.xcomp.collector_a) v(xdut.xanalog.xq.xcomp.collector_b) v(xdut.xanalog.xq.xcomp.emitter)
+ v(xdut.xanalog.xq.xpost.ep) v(xdut.xanalog.xq.xpost.f7) v(xdut.xanalog.xq.xpost.f8)
.endc
.end

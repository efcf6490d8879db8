iq_powerdown: supply current and npn collector-emitter voltages asleep, clock running, logic at transistor level
.include $ROOT/spice/mixer_iq.sp
.include $ROOT/build/flow_iq/cal_fsm_iq_routed.spice
.include $ROOT/benches/ports.sp

* Power-on with pd and rst_n tied high, so that the state asleep comes from a supply ramp
vcc vcc 0 pwl(0 0 0.2u {vdd})
vpd spd 0 pwl(0 0 0.2u {vdd})
rpd spd pd 50
vrst srst 0 pwl(0 0 0.2u {vdd})
rrst srst rst_n 50
vclk sclk 0 pulse(0 {vdd} 0.31u 1n 1n 24n 50n)
rclk sclk clk 50
xdut vcc 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd clk rst_n ready mixer_iq_routed

xrf rf_p rf_n port_quiet
xlo lo_p lo_n port_quiet
xloadi ifi_p ifi_n if_load
xloadq ifq_p ifq_n if_load

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save vcc#branch v(vcc) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)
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
* The current is averaged over 2 to 3 us at 85 C, as in the single macro's powerdown bench.
tran 1n 3u 0 2n
meas tran idd avg i(vcc) from=2u to=3u
let idd_ua = -idd * 1e6
print idd_ua
wrdata iq_powerdown.txt v(vcc) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(xdut.xanalog.bias_loop) v(xdut.xanalog.xbias.q2_collector)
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

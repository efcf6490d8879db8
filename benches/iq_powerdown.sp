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

* The macro's two parts as mixer_iq_routed joins them, each on its own ammeter so that the logic's share is read
vanalog vcc vcc_analog 0
vlogic vcc vcc_logic 0
xanalog vcc_analog 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4
+ half fast_settle cal_en comp_en strobe comp_i comp_q mixer_iq_analog
xlogic vcc_logic 0 clk pd rst_n comp_i comp_q
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4
+ half fast_settle cal_en comp_en strobe ready cal_logic_iq_routed

xrf rf_p rf_n port_quiet
xlo lo_p lo_n port_quiet
xloadi ifi_p ifi_n if_load
xloadq ifq_p ifq_n if_load

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save vcc#branch vanalog#branch vlogic#branch v(vcc) v(vcc_analog) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)
+ v(xanalog.bias_loop) v(xanalog.xbias.q2_collector) v(xanalog.xbias.q2_emitter)
+ v(xanalog.xbias.replica) v(xanalog.lo_bp) v(xanalog.lo_bn)
+ v(xanalog.xi.c1) v(xanalog.xi.c2) v(xanalog.xi.e1) v(xanalog.xi.e2)
+ v(xanalog.xi.on) v(xanalog.xi.op) v(xanalog.xi.x) v(xanalog.xi.y)
+ v(xanalog.xi.xcomp.collector_a) v(xanalog.xi.xcomp.collector_b) v(xanalog.xi.xcomp.emitter)
+ v(xanalog.xi.xpost.ep) v(xanalog.xi.xpost.f7) v(xanalog.xi.xpost.f8)
+ v(xanalog.xq.c1) v(xanalog.xq.c2) v(xanalog.xq.e1) v(xanalog.xq.e2)
+ v(xanalog.xq.on) v(xanalog.xq.op) v(xanalog.xq.x) v(xanalog.xq.y)
+ v(xanalog.xq.xcomp.collector_a) v(xanalog.xq.xcomp.collector_b) v(xanalog.xq.xcomp.emitter)
+ v(xanalog.xq.xpost.ep) v(xanalog.xq.xpost.f7) v(xanalog.xq.xpost.f8)
* The current is averaged over 2 to 3 us at 85 C, as in the single macro's powerdown bench.
tran 1n 3u 0 2n
meas tran idd avg i(vcc) from=2u to=3u
meas tran idd_analog avg i(vanalog) from=2u to=3u
meas tran idd_logic avg i(vlogic) from=2u to=3u
let idd_ua = -idd * 1e6
let idd_analog_ua = idd_analog * 1e6
let idd_logic_ua = idd_logic * 1e6
print idd_ua idd_analog_ua idd_logic_ua
wrdata iq_powerdown.txt v(vcc) v(vcc_analog) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(xanalog.bias_loop) v(xanalog.xbias.q2_collector)
+ v(xanalog.xbias.q2_emitter) v(xanalog.xbias.replica) v(xanalog.lo_bp) v(xanalog.lo_bn)
+ v(xanalog.xi.c1) v(xanalog.xi.c2)
+ v(xanalog.xi.e1) v(xanalog.xi.e2) v(xanalog.xi.on) v(xanalog.xi.op) v(xanalog.xi.x)
+ v(xanalog.xi.y) v(xanalog.xi.xcomp.collector_a) v(xanalog.xi.xcomp.collector_b)
+ v(xanalog.xi.xcomp.emitter) v(xanalog.xi.xpost.ep) v(xanalog.xi.xpost.f7)
+ v(xanalog.xi.xpost.f8) v(xanalog.xq.c1) v(xanalog.xq.c2) v(xanalog.xq.e1)
+ v(xanalog.xq.e2) v(xanalog.xq.on) v(xanalog.xq.op) v(xanalog.xq.x) v(xanalog.xq.y)
+ v(xanalog.xq.xcomp.collector_a) v(xanalog.xq.xcomp.collector_b) v(xanalog.xq.xcomp.emitter)
+ v(xanalog.xq.xpost.ep) v(xanalog.xq.xpost.f7) v(xanalog.xq.xpost.f8)
.endc
.end

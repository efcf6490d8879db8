powerdown: supply current and npn collector-emitter voltages asleep, clock running, logic at transistor level
.include $ROOT/spice/mixer.sp
.include $ROOT/build/flow/cal_fsm_routed.spice
.include $ROOT/benches/ports.sp

* Power-on with pd and rst_n tied high, so that the state asleep comes from a supply ramp and not from the
* operating-point solver, which can leave latches balanced.
vcc vcc 0 pwl(0 0 0.2u {vdd})
vpd spd 0 pwl(0 0 0.2u {vdd})
rpd spd pd 50
vrst srst 0 pwl(0 0 0.2u {vdd})
rrst srst rst_n 50
vclk sclk 0 pulse(0 {vdd} 0.31u 1n 1n 24n 50n)
rclk sclk clk 50
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd clk rst_n ready mixer_routed

xrf rf_p rf_n port_quiet
xlo lo_p lo_n port_quiet
xload if_p if_n if_load

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save vcc#branch v(vcc) v(if_n) v(if_p) v(xdut.xanalog.c1) v(xdut.xanalog.c2) v(xdut.xanalog.e1) v(xdut.xanalog.e2)
+ v(xdut.xanalog.on) v(xdut.xanalog.op) v(xdut.xanalog.x) v(xdut.xanalog.xbias.q2_collector)
+ v(xdut.xanalog.xbias.q2_emitter) v(xdut.xanalog.xbias.replica) v(xdut.xanalog.bias_loop)
+ v(xdut.xanalog.xcomp.collector_a) v(xdut.xanalog.xcomp.collector_b) v(xdut.xanalog.xcomp.emitter)
+ v(xdut.xanalog.xpost.ep) v(xdut.xanalog.xpost.f7) v(xdut.xanalog.xpost.f8) v(xdut.xanalog.y)
* After the ramp, nodes that float asleep settle through forward-biased junctions. At 85 C, where pd_current is
* judged, leakage settles them within a microsecond (2 to 3 us reads 0.01 uA above 4 to 5 us at slow); cold, the
* current is still falling at 3 us, so it reads high there.
tran 1n 3u 0 2n
meas tran idd avg i(vcc) from=2u to=3u
let idd_ua = -idd * 1e6
print idd_ua
wrdata powerdown.txt v(vcc)
+ v(if_n) v(if_p) v(xdut.xanalog.c1) v(xdut.xanalog.c2) v(xdut.xanalog.e1) v(xdut.xanalog.e2)
+ v(xdut.xanalog.on) v(xdut.xanalog.op) v(xdut.xanalog.x) v(xdut.xanalog.xbias.q2_collector)
+ v(xdut.xanalog.xbias.q2_emitter) v(xdut.xanalog.xbias.replica) v(xdut.xanalog.bias_loop)
+ v(xdut.xanalog.xcomp.collector_a) v(xdut.xanalog.xcomp.collector_b) v(xdut.xanalog.xcomp.emitter)
+ v(xdut.xanalog.xpost.ep) v(xdut.xanalog.xpost.f7) v(xdut.xanalog.xpost.f8) v(xdut.xanalog.y)
.endc
.end

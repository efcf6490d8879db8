powerdown: supply current and npn collector-emitter voltages asleep, clock running, logic at transistor level
.include $ROOT/spice/mixer.sp
.include $ROOT/build/logic/cal_logic_gates.spice

vcc vcc 0 {vdd}
vpd spd 0 {vdd}
rpd spd pd 50
vrst srst 0 {vdd}
rrst srst rst_n 50
vclk sclk 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk sclk clk 50
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd clk rst_n ready mixer_gates

rsp rf_p 0 50
rsn rf_n 0 50
rlp lo_p 0 50
rln lo_n 0 50
rl if_p if_n 10k
cl if_p if_n 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1n 2u 0 1n
meas tran idd avg i(vcc) from=1u to=2u
let idd_ua = -idd * 1e6
print idd_ua
wrdata powerdown.txt v(vcc)
+ v(if_n) v(if_p) v(xdut.xanalog.c1) v(xdut.xanalog.c2) v(xdut.xanalog.e1) v(xdut.xanalog.e2)
+ v(xdut.xanalog.on) v(xdut.xanalog.op) v(xdut.xanalog.x) v(xdut.xanalog.xbias.q2_collector)
+ v(xdut.xanalog.xbias.q2_emitter) v(xdut.xanalog.xbias.replica) v(xdut.xanalog.xbias.sense)
+ v(xdut.xanalog.xcomp.collector_a) v(xdut.xanalog.xcomp.collector_b) v(xdut.xanalog.xcomp.emitter)
+ v(xdut.xanalog.xpost.ep) v(xdut.xanalog.xpost.f7) v(xdut.xanalog.xpost.f8) v(xdut.xanalog.y)
.endc
.end

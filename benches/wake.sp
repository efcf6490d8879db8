wake: whole macro from power-down, calibration with the LO running, RF tone from ready
.include $ROOT/spice/mixer.sp
.include $ROOT/benches/ports.sp

* Power-on with pd high, then pd falls at 0.2 us. The state asleep comes from the supply ramp, not from the
* operating-point solver.
vcc vcc 0 pwl(0 0 0.1u {vdd})
vpd spd 0 pwl(0 0 0.1u {vdd} 0.2u {vdd} 0.201u 0)
rpd spd pd 50
vrst srst 0 pwl(0 0 0.15u 0 0.151u {vdd})
rrst srst rst_n 50
vclk sclk 0 pulse(0 {vdd} 160n 1n 1n 24n 50n)
rclk sclk clk 50
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd clk rst_n ready mixer

* RF: -30 dBm available, switched on by ready
xrf rf_p rf_n ready rf_gated emf=14.14m
xlo lo_p lo_n lo_source
xload if_p if_n if_load

* This long run needs no more accuracy than the gain within 1 dB. At tt, reltol 3e-3 moved the gain by 0.04 dB and
* the largest VCE by 8 mV against 1e-3, left the wake time as it was, and ran 465 s instead of 732 s.
.options reltol=3e-3

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(pd) v(ready) v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.half) v(xdut.xanalog.xpost.b7) v(xdut.xanalog.xpost.b8)
+ v(vcc) v(xdut.xanalog.c1) v(xdut.xanalog.c2) v(xdut.xanalog.e1) v(xdut.xanalog.e2)
+ v(xdut.xanalog.on) v(xdut.xanalog.op) v(xdut.xanalog.x) v(xdut.xanalog.xbias.q2_collector)
+ v(xdut.xanalog.xbias.q2_emitter) v(xdut.xanalog.xbias.replica) v(xdut.xanalog.bias_loop)
+ v(xdut.xanalog.xcomp.collector_a) v(xdut.xanalog.xcomp.collector_b) v(xdut.xanalog.xcomp.emitter)
+ v(xdut.xanalog.xpost.ep) v(xdut.xanalog.xpost.f7) v(xdut.xanalog.xpost.f8) v(xdut.xanalog.y)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4)
* ready rises near 2.26 us and the IF settles near 2.35 us, ahead of the last 0.2 us, where the gain is read.
tran 50p 2.7u 0 50p
let vth = v(vcc)[length(v(vcc)) - 1] / 2

* post-amplifier bases at the start and the end of the search
* The bases carry the IF filter's common-mode ripple at twice the LO, about 0.2 V peak to peak, so each level
* is an average over the 200 ns (181 LO periods) before that instant, never a single sample.
meas tran t_search when v(xdut.half)=$&vth rise=1
meas tran t_search_end when v(xdut.half)=$&vth fall=1
let t_start_from = t_search - 200n
let t_end_from = t_search_end - 200n
let b7 = v(xdut.xanalog.xpost.b7)
let b8 = v(xdut.xanalog.xpost.b8)
let base_cm = (b7 + b8) / 2
let base_diff = b7 - b8
meas tran cm_start avg base_cm from=$&t_start_from to=$&t_search
meas tran cm_end avg base_cm from=$&t_end_from to=$&t_search_end
meas tran diff_start avg base_diff from=$&t_start_from to=$&t_search
meas tran diff_end avg base_diff from=$&t_end_from to=$&t_search_end
let base_cm_v = cm_start
let base_cm_error_mv = (cm_start - cm_end) * 1000
let base_diff_error_mv = (diff_start - diff_end) * 1000
print base_cm_v base_cm_error_mv base_diff_error_mv

wrdata wake.txt v(pd) v(ready) v(rf_p) v(rf_n) v(if_p) v(if_n)
+ v(vcc) v(xdut.xanalog.c1) v(xdut.xanalog.c2) v(xdut.xanalog.e1) v(xdut.xanalog.e2)
+ v(xdut.xanalog.on) v(xdut.xanalog.op) v(xdut.xanalog.x) v(xdut.xanalog.xbias.q2_collector)
+ v(xdut.xanalog.xbias.q2_emitter) v(xdut.xanalog.xbias.replica) v(xdut.xanalog.bias_loop)
+ v(xdut.xanalog.xcomp.collector_a) v(xdut.xanalog.xcomp.collector_b) v(xdut.xanalog.xcomp.emitter)
+ v(xdut.xanalog.xpost.ep) v(xdut.xanalog.xpost.f7) v(xdut.xanalog.xpost.f8) v(xdut.xanalog.y)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4)
.endc
.end

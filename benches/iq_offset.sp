iq_offset: I and Q offsets before and after calibration, LO pins at DC
.include $ROOT/spice/mixer_iq.sp
.include $ROOT/benches/ports.sp

vcc vcc 0 {vdd}
vpd spd 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
rpd spd pd 50
vrst srst 0 pwl(0 0 50n 0 51n {vdd})
rrst srst rst_n 50
vclk sclk 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk sclk clk 50
xdut vcc 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd clk rst_n ready mixer_iq

* RF and LO sources quiet
xrf rf_p rf_n port_quiet
xlo lo_p lo_n port_quiet
xloadi ifi_p ifi_n if_load
xloadq ifq_p ifq_n if_load

.options reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vcc) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(ready) v(xdut.half)
+ v(xdut.trim_i0) v(xdut.trim_i1) v(xdut.trim_i2) v(xdut.trim_i3) v(xdut.trim_i4)
+ v(xdut.trim_q0) v(xdut.trim_q1) v(xdut.trim_q2) v(xdut.trim_q3) v(xdut.trim_q4)
* The same 3 us hold after ready as the single macro's offset bench, for the slow residual drift
tran 1n 5.3u 0 2n
let vth = v(vcc)[0] / 2
let vdiff_i = v(ifi_p) - v(ifi_n)
let vdiff_q = v(ifq_p) - v(ifq_n)

* before calibration, just before the search turns the half-LSB cell on
meas tran t_search when v(xdut.half)=$&vth rise=1
let t_pre = t_search - 5n
meas tran pre_i find vdiff_i at=$&t_pre
meas tran pre_q find vdiff_q at=$&t_pre
let offset_pre_mv = abs(pre_i) * 1000
print offset_pre_mv
let offset_pre_mv = abs(pre_q) * 1000
print offset_pre_mv

* final codes
let code_i = (v(xdut.trim_i0) + 2 * v(xdut.trim_i1) + 4 * v(xdut.trim_i2) + 8 * v(xdut.trim_i3) + 16 * v(xdut.trim_i4)) / v(vcc)
let code_q = (v(xdut.trim_q0) + 2 * v(xdut.trim_q1) + 4 * v(xdut.trim_q2) + 8 * v(xdut.trim_q3) + 16 * v(xdut.trim_q4)) / v(vcc)
let trim_code_i = code_i[length(code_i) - 1]
let trim_code_q = code_q[length(code_q) - 1]
print trim_code_i trim_code_q
wrdata iq_offset.txt v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(ready)
.endc
.end

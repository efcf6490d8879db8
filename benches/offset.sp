offset: IF offset before and after calibration, core held at its bias with the LO pins at DC
.include $ROOT/spice/mixer.sp
.include $ROOT/benches/ports.sp

vcc vcc 0 {vdd}
vpd spd 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
rpd spd pd 50
vrst srst 0 pwl(0 0 50n 0 51n {vdd})
rrst srst rst_n 50
vclk sclk 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk sclk clk 50
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd clk rst_n ready mixer

* RF and LO sources quiet
xrf rf_p rf_n port_quiet
xlo lo_p lo_n port_quiet
xload if_p if_n if_load

.options reltol=1e-3

* A second comparator on the macro's tail line, its input swept from -6 to +6 mV over the 36 clock periods
* after 2.5 us, gives a comparator offset of this sample (its own devices, not those of the comparator in the
* macro). It is strobed on the clock's edges only during the sweep, because each decision costs run time.
bcmpp cmp_inp 0 v = v(vcc) - 0.25 + 3m * (2 * (time - 2.5u) / 1.8u - 1)
bcmpn cmp_inn 0 v = v(vcc) - 0.25 - 3m * (2 * (time - 2.5u) / 1.8u - 1)
rcmpp cmp_inp cmp_p 475
rcmpn cmp_inn cmp_n 475
ccmpp cmp_p 0 1p
ccmpn cmp_n 0 1p
vpclk spclk 0 pulse(0 {vdd} 2.51u 1n 1n 24n 50n 36)
rpclk spclk pclk 50
xprobe vcc 0 xdut.xanalog.ntail cmp_p cmp_n pclk vcc cmp_out comparator
ccmpo cmp_out 0 5f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vcc) v(if_p) v(if_n) v(ready) v(xdut.half) v(cmp_p) v(cmp_n) v(cmp_out)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4)
* Ready rises near 2.26 us. A residual of a few tenths of a millivolt settles with a time constant near
* 2 us, too slow for the post-processing's fit over a 2 us hold, so the run holds 3 us.
tran 1n 5.3u 0 2n
let vth = v(vcc)[0] / 2
let vdiff = v(if_p) - v(if_n)

* before calibration: the mid code, just before the search turns the half-LSB cell on
meas tran t_search when v(xdut.half)=$&vth rise=1
let t_pre = t_search - 5n
meas tran pre find vdiff at=$&t_pre
let offset_pre_mv = abs(pre) * 1000

* at ready; the offset after it and its settled value come from the post-processing
meas tran t_ready when v(ready)=$&vth rise=1
meas tran post_ready find vdiff at=$&t_ready
let offset_ready_mv = 1000 * abs(post_ready)
let trim_code = (v(xdut.trim0) + 2 * v(xdut.trim1) + 4 * v(xdut.trim2) + 8 * v(xdut.trim3) + 16 * v(xdut.trim4)) / v(vcc)

* probe comparator: the ramp input where its decisions turn from 0 to 1
let ramp = v(cmp_p) - v(cmp_n)
meas tran t_flip when v(cmp_out)=$&vth rise=1 td=2.5u
meas tran flip find ramp at=$&t_flip
let comp_offset_mv = flip * 1000
let code = trim_code[length(trim_code) - 1]
print offset_pre_mv offset_ready_mv code comp_offset_mv
wrdata offset.txt v(if_p) v(if_n) v(ready)
.endc
.end

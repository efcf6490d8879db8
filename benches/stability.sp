stability: loop gain of the post-amplifier feedback, loop opened at the feedback capacitors
.include $ROOT/spice/mixer.sp
.include $ROOT/benches/reset_ties.sp

vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd
+ trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp mixer_analog

* trim code 16; cal_en high opens the feedback switches, which is where the loop is broken
xties vcc 0 trim0 trim1 trim2 trim3 trim4 half fast_settle cal_off comp_en strobe comp reset_ties
rcal cal_en vcc 1k

rsp rf_p 0 50
rsn rf_n 0 50
rlp lo_p 0 50
rln lo_n 0 50
rl if_p if_n 10k
cl if_p if_n 1p

* The free plates of CF3/CF4 are driven through the on-resistance of a feedback switch, and each follower
* carries the load that CF3 in series with the base node puts on it when the loop is closed.
vtp tp 0 dc 0 ac 0.5
vtn tn 0 dc 0 ac 0.5 180
rtp tp xdut.xpost.p7 200
rtn tn xdut.xpost.p8 200
ctp tp 0 1f
ctn tn 0 1f
cfp xdut.xpost.f7 0 2.0p
cfn xdut.xpost.f8 0 2.0p

.control
ac dec 100 10k 20g
let tloop = -(v(xdut.xpost.f7) - v(xdut.xpost.f8)) / (v(tp) - v(tn))
let tmag = mag(tloop)
let tph = 180 / pi * cph(tloop)
meas ac f_unity when tmag=1 fall=last
meas ac ph_unity find tph at=f_unity
meas ac t_10mhz find tmag at=10meg
let pm_post_amp_deg = 180 + ph_unity
let pm_deg = pm_post_amp_deg
print t_10mhz pm_post_amp_deg pm_deg
.endc
.end

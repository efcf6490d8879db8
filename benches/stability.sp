stability: loop gains of the post-amplifier feedback and of the bias cell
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

* BIAS LOOP
* A second bias cell with the macro's loads, its loop opened at the M6 gates by a series voltage source and a shunt
* current source (double injection), so the gate's own loading is kept.
.include $ROOT/benches/bias_loads.sp
xbias vcc 0 bias_pd ntail_b vb_pair_b vb_quad_b sense bias_in bias
xbias_loads vcc 0 ntail_b vb_pair_b vb_quad_b bias_loads
vbias_pd bias_pd 0 0
vinj junction sense dc 0 ac 1
vsense junction bias_in dc 0
iinj 0 junction dc 0 ac 0

.control
ac dec 100 10k 20g
let tloop = -(v(xdut.xpost.f7) - v(xdut.xpost.f8)) / (v(tp) - v(tn))
let tmag = mag(tloop)
let tph = 180 / pi * cph(tloop)
meas ac f_unity when tmag=1 fall=last
meas ac ph_unity find tph at=f_unity
meas ac t_10mhz find tmag at=10meg
let pm_post_amp_deg = 180 + ph_unity

* bias loop: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -v(sense) / v(junction)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 100 10k 20g
let ti = i(vinj) / i(vsense)
let tbias = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let bmag = mag(tbias)
let bph = 180 / pi * cph(tbias)
meas ac b_unity when bmag=1 fall=last
meas ac bph_unity find bph at=b_unity
meas ac t_bias_dc find bmag at=10k
let pm_bias_deg = 180 + bph_unity
let pm_post_amp_deg = ac1.pm_post_amp_deg
let t_10mhz = ac1.t_10mhz
let pm_deg = pm_post_amp_deg
if pm_bias_deg < pm_deg
  let pm_deg = pm_bias_deg
end
print t_10mhz pm_post_amp_deg t_bias_dc b_unity pm_bias_deg pm_deg
.endc
.end

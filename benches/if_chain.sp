if_chain: post-amplifier closed-loop gain and high-pass corner
.include $ROOT/spice/mixer.sp
.include $ROOT/benches/reset_ties.sp

vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd
+ trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp mixer_analog

* reset state of the logic: trim code 16, calibration off
xties vcc 0 trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp reset_ties

* RF and LO pins at DC through their sources
rsp rf_p 0 50
rsn rf_n 0 50
rlp lo_p 0 50
rln lo_n 0 50

* IF load
rl if_p if_n 10k
cl if_p if_n 1p

* differential test current into the quad collectors, which drive the post-amplifier
iinp xdut.op 0 dc 0 ac 1u
iinn xdut.on 0 dc 0 ac 1u 180

.control
ac dec 50 1k 1g
let vin = v(xdut.op) - v(xdut.on)
let vout = v(if_p) - v(if_n)
let gain = mag(vout) / mag(vin)
meas ac g10 find gain at=10meg
let pa_gain_db = 20 * log10(g10)
let ghp = g10 / sqrt(2)
meas ac hp_corner when gain=ghp rise=1
let hp_corner_mhz = hp_corner / 1e6
print pa_gain_db hp_corner_mhz
.endc
.end

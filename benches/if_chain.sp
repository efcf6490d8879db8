if_chain: post-amplifier closed-loop gain and high-pass corner
.include $ROOT/spice/mixer.sp
.include $ROOT/benches/reset_ties.sp
.include $ROOT/benches/ports.sp

vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd mixer_reset

* RF and LO pins at DC through their sources
xrf rf_p rf_n port_quiet
xlo lo_p lo_n port_quiet
xload if_p if_n if_load

* differential test current into the quad collectors, which drive the post-amplifier
iinp xdut.xanalog.op 0 dc 0 ac 1u
iinn xdut.xanalog.on 0 dc 0 ac 1u 180

.control
ac dec 50 1k 1g
let vin = v(xdut.xanalog.op) - v(xdut.xanalog.on)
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

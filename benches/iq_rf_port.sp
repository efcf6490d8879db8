iq_rf_port: I/Q macro RF input impedance from 0.1 to 6 GHz, differential and common mode
.include $ROOT/spice/mixer_iq.sp
.include $ROOT/benches/reset_ties.sp
.include $ROOT/benches/reset_ties_iq.sp
.include $ROOT/benches/ports.sp

vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd mixer_iq_reset

* LO source impedance at DC
xlo lo_p lo_n port_quiet
xloadi ifi_p ifi_n if_load
xloadq ifq_p ifq_n if_load

vp rf_p 0 dc 0 ac 1
vn rf_n 0 dc 0 ac 1 180

.control
ac dec 100 100meg 6g
let zdiff = 4 / (i(vn) - i(vp))
let re_diff = real(zdiff)
let re_diff_min = vecmin(re_diff)
meas ac re_diff_915 find re_diff at=915meg
alter vn acphase = 0
ac dec 100 100meg 6g
let zcm = -1 / (i(vp) + i(vn))
let re_cm = real(zcm)
let re_cm_min = vecmin(re_cm)
let re_min_ohm = ac1.re_diff_min
if re_cm_min < re_min_ohm
  let re_min_ohm = re_cm_min
end
let re_diff_min = ac1.re_diff_min
print re_diff_min re_cm_min re_min_ohm
.endc
.end

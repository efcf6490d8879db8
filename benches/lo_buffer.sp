lo_buffer: impedance at the follower bases, current and VCE asleep, VCE through wake-up
.include $ROOT/spice/mixer_iq.sp
.include $ROOT/benches/reset_ties.sp
.include $ROOT/benches/reset_ties_iq.sp
.include $ROOT/benches/ports.sp

* SUPPLY AND PD
* Operating points use the DC values. The transient reaches power-down from a supply ramp with pd high, and pd
* falls at 2 us.
vcc vcc 0 dc {vdd} pwl(0 0 1u {vdd})
vpd pd 0 dc {vdd} pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
xdut vcc 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd mixer_iq_reset
xrf rf_p rf_n port_quiet
xloadi ifi_p ifi_n if_load
xloadq ifq_p ifq_n if_load

* LO pins, 50 ohm each as from lo_source; rsource is raised to leave them open
.param rsource=50
rlop lo_p 0 {rsource}
rlon lo_n 0 {rsource}

* Copy of the buffer on its own supply branch, for the current asleep
vcopy vcc vcc_copy 0
xcopy vcc_copy 0 xdut.xanalog.ntail pd copy_p copy_n copy_bp copy_bn lo_buffer
rcopyp copy_p 0 50
rcopyn copy_n 0 50
ccopyp copy_bp 0 2.4p
ccopyn copy_bn 0 2.4p

* Probes at the follower bases, zero except in .ac
ibasep 0 xdut.xanalog.xlobuf.bp dc 0 ac 1
ibasen 0 xdut.xanalog.xlobuf.bn dc 0 ac 1 180

.control
* ASLEEP
* After the supply ramp the follower emitters sit near vcc and drift down on the sink leakage for milliseconds, so
* the current asleep comes from the operating point, not from the transient.
op
let pd_current_na = 1e9 * i(vcopy)
let vce_op = v(vcc) - v(xdut.xanalog.lo_bp)
let vce_op_n = v(vcc) - v(xdut.xanalog.lo_bn)

* WAKE-UP
tran 1n 3u
let asleep = (time ge 1.5u) and (time lt 2u)
let awake = time ge 2u
let vce = v(vcc) - v(xdut.xanalog.lo_bp)
let vce_n = v(vcc) - v(xdut.xanalog.lo_bn)
let vce_asleep_v = vecmax(vce * asleep)
let vce_asleep_n = vecmax(vce_n * asleep)
if vce_asleep_n > vce_asleep_v
  let vce_asleep_v = vce_asleep_n
end
if op1.vce_op > vce_asleep_v
  let vce_asleep_v = op1.vce_op
end
if op1.vce_op_n > vce_asleep_v
  let vce_asleep_v = op1.vce_op_n
end
let vce_wake_v = vecmax(vce * awake)
let vce_wake_n = vecmax(vce_n * awake)
if vce_wake_n > vce_wake_v
  let vce_wake_v = vce_wake_n
end
let awake_current_ma = 1e3 * mean(i(vcopy) * (time ge 2.9u)) / mean(time ge 2.9u)

* IMPEDANCE AT THE FOLLOWER BASES, AWAKE
* Differential, then common mode, with the pins on 50 ohm and then open. An emitter follower into a capacitive load
* can turn negative well above the LO band, so the sweep runs to 40 GHz.
alter vpd dc = 0
ac dec 50 100meg 40g
let re_differential = vecmin(real(v(xdut.xanalog.xlobuf.bp)))
alter ibasen acphase = 0
ac dec 50 100meg 40g
let re_common = vecmin(real(v(xdut.xanalog.xlobuf.bp)))
let base_re_min_ohm = ac1.re_differential
if re_common < base_re_min_ohm
  let base_re_min_ohm = re_common
end
alterparam rsource = 1e9
reset
alter vpd dc = 0
alter ibasen acphase = 180
ac dec 50 100meg 40g
let re_differential = vecmin(real(v(xdut.xanalog.xlobuf.bp)))
alter ibasen acphase = 0
ac dec 50 100meg 40g
let re_common = vecmin(real(v(xdut.xanalog.xlobuf.bp)))
let base_re_open_min_ohm = ac3.re_differential
if re_common < base_re_open_min_ohm
  let base_re_open_min_ohm = re_common
end
let base_re_min_ohm = ac2.base_re_min_ohm
let vce_asleep_v = tran1.vce_asleep_v
let vce_wake_v = tran1.vce_wake_v
let pd_current_na = op1.pd_current_na
let awake_current_ma = tran1.awake_current_ma
print base_re_min_ohm base_re_open_min_ohm vce_asleep_v vce_wake_v pd_current_na awake_current_ma
.endc
.end

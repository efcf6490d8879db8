lo_quadrature: LO at the I and Q quad bases and supply current, awake, logic held in reset
.include $ROOT/spice/mixer_iq.sp
.include $ROOT/benches/reset_ties.sp
.include $ROOT/benches/reset_ties_iq.sp
.include $ROOT/benches/ports.sp

vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd mixer_iq_reset

xrf rf_p rf_n port_quiet
xlo lo_p lo_n lo_source
xloadi ifi_p ifi_n if_load
xloadq ifq_p ifq_n if_load

.control
tran 2p 40n 0 5p
linearize v(xdut.xanalog.qi_p) v(xdut.xanalog.qi_n) v(xdut.xanalog.qq_p) v(xdut.xanalog.qq_n) i(vcc)

* FIT AT 905 MHZ
* The last 18 LO periods, after the coupling capacitors have settled
let freq = 905e6
let start = 40n - 18 / freq
let window = time ge start
let cosine = cos(2 * pi * freq * time) * window
let sine = sin(2 * pi * freq * time) * window
let share = mean(window)
let lo_i = v(xdut.xanalog.qi_p) - v(xdut.xanalog.qi_n)
let lo_q = v(xdut.xanalog.qq_p) - v(xdut.xanalog.qq_n)
let phasor_i = 2 * mean(lo_i * cosine) / share - j(2 * mean(lo_i * sine) / share)
let phasor_q = 2 * mean(lo_q * cosine) / share - j(2 * mean(lo_q * sine) / share)

* FIGURES
* I leads Q, so the phase error is the lead of I over Q less 90 degrees.
let lo_i_peak_v = mag(phasor_i)
let lo_q_peak_v = mag(phasor_q)
let lo_least_peak_v = lo_i_peak_v
if lo_q_peak_v < lo_i_peak_v
  let lo_least_peak_v = lo_q_peak_v
end
let lo_balance_db = 20 * log10(lo_i_peak_v / lo_q_peak_v)
let lo_phase_error_deg = 180 / pi * ph(phasor_i / phasor_q) - 90
let supply_ma = -1000 * mean(i(vcc) * window) / share
print lo_i_peak_v lo_q_peak_v lo_least_peak_v lo_balance_db lo_phase_error_deg supply_ma
.endc
.end

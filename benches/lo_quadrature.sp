lo_quadrature: LO at the I and Q quad bases, its 3rd harmonic and zero crossings, and supply current, logic in reset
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
let lo_balance_error_db = abs(lo_balance_db)
let lo_phase_error_abs_deg = abs(lo_phase_error_deg)
let supply_ma = -1000 * mean(i(vcc) * window) / share

* 3RD HARMONIC AND ZERO CROSSINGS
* The quads switch on the zero crossings, so a 3rd harmonic that the network passes in the wrong sequence moves
* the IF phase even when the fundamentals are in quadrature. The crossing error averages the last rising and
* falling crossings.
let third_cosine = cos(6 * pi * freq * time) * window
let third_sine = sin(6 * pi * freq * time) * window
let third_i = 2 * mean(lo_i * third_cosine) / share - j(2 * mean(lo_i * third_sine) / share)
let third_q = 2 * mean(lo_q * third_cosine) / share - j(2 * mean(lo_q * third_sine) / share)
let lo_h3_i_dbc = 20 * log10(mag(third_i) / lo_i_peak_v)
let lo_h3_q_dbc = 20 * log10(mag(third_q) / lo_q_peak_v)
let lo_h3_dbc = lo_h3_i_dbc
if lo_h3_q_dbc > lo_h3_dbc
  let lo_h3_dbc = lo_h3_q_dbc
end
meas tran rise_i when lo_i=0 rise=last
meas tran rise_q when lo_q=0 rise=last
meas tran fall_i when lo_i=0 fall=last
meas tran fall_q when lo_q=0 fall=last
let lag_rise = (rise_q - rise_i) * freq
let lag_rise = lag_rise - floor(lag_rise)
let lag_fall = (fall_q - fall_i) * freq
let lag_fall = lag_fall - floor(lag_fall)
let lo_crossing_error_deg = 180 * (lag_rise + lag_fall) - 90
let lo_crossing_error_abs_deg = abs(lo_crossing_error_deg)
print lo_i_peak_v lo_q_peak_v lo_least_peak_v lo_balance_db lo_phase_error_deg lo_balance_error_db
print lo_phase_error_abs_deg supply_ma lo_h3_dbc lo_crossing_error_deg lo_crossing_error_abs_deg
.endc
.end

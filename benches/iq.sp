* iq: I and Q conversion gain, their balance and supply power from one 915 MHz tone, logic held in reset
.include $ROOT/spice/mixer_iq.sp
.include $ROOT/benches/reset_ties.sp
.include $ROOT/benches/reset_ties_iq.sp
.include $ROOT/benches/ports.sp

.param rf_freq=915meg

vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd mixer_iq_reset

* RF: -30 dBm available
xrf rf_p rf_n rf_source emf=14.14m freq={rf_freq}
xlo lo_p lo_n lo_source
xloadi ifi_p ifi_n if_load
xloadq ifq_p ifq_n if_load

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 0.5u 0 40p
wrdata iq.txt v(rf_p) v(rf_n) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(vcc) i(vcc)
.endc
.end

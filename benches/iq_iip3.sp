* iq_iip3: two-tone transient of the I/Q macro at 915 and 917 MHz, logic held in reset
.include $ROOT/spice/mixer_iq.sp
.include $ROOT/benches/reset_ties.sp
.include $ROOT/benches/reset_ties_iq.sp
.include $ROOT/benches/ports.sp

vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd mixer_iq_reset

* RF: two tones of -25 dBm available each, as in the single macro's IIP3 bench
xrf rf_p rf_n rf_source emf=25.15m emf2=25.15m
xlo lo_p lo_n lo_source
xloadi ifi_p ifi_n if_load
xloadq ifq_p ifq_n if_load

.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 1.3u 0 20p
wrdata iq_iip3.txt v(rf_p) v(rf_n) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)
.endc
.end

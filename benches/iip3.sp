* iip3: two-tone transient at 915 and 917 MHz, logic held in reset
.include $ROOT/spice/mixer.sp
.include $ROOT/benches/reset_ties.sp
.include $ROOT/benches/ports.sp

vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd mixer_reset

* RF: two tones of -25 dBm available each
xrf rf_p rf_n rf_source emf=25.15m emf2=25.15m
xlo lo_p lo_n lo_source
xload if_p if_n if_load

* IM3 lies 45 to 60 dB under the tones, so the tolerance is tighter than the other benches'.
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 1.3u 0 20p
wrdata iip3.txt v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end

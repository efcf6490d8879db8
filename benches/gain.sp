* gain: conversion gain and supply power, logic held in reset
.include $ROOT/spice/mixer.sp
.include $ROOT/benches/reset_ties.sp
.include $ROOT/benches/ports.sp

vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd mixer_reset

* RF: -30 dBm available
xrf rf_p rf_n rf_source emf=14.14m
xlo lo_p lo_n lo_source
xload if_p if_n if_load

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 0.5u 0 20p
wrdata gain.txt v(rf_p) v(rf_n) v(if_p) v(if_n) v(vcc) i(vcc)
.endc
.end

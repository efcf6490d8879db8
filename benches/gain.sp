gain: conversion gain and supply power, logic held in reset
.include $ROOT/spice/mixer.sp

vcc vcc 0 {vdd}
vpd pd 0 0
vrst rst_n 0 0
vclk clkin 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clkin clk 50
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd clk rst_n ready mixer

* RF: -30 dBm available, 50 ohm per pin
vrfp srfp 0 sin(0 14.14m 915meg)
vrfn srfn 0 sin(0 -14.14m 915meg)
rsp srfp rf_p 50
rsn srfn rf_n 50

* LO: 905 MHz, 0.4 Vpp open circuit per pin, flat tops and 110 ps edges (10 to 90%)
* A smooth source has no breakpoints, which keeps the time step at the bound set below.
blop slop 0 v = 0.2 * tanh(3.5 * sin(2 * pi * 905meg * time))
blon slon 0 v = -0.2 * tanh(3.5 * sin(2 * pi * 905meg * time))
rlp slop lo_p 50
rln slon lo_n 50

* IF load
rl if_p if_n 10k
cl if_p if_n 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* The gain is read from 0.3 to 0.5 us, two IF periods that hold whole periods of the RF and the LO too, once the
* post-amplifier's settling drift has been fitted out of the IF.
tran 10p 0.5u 0 20p
wrdata gain.txt v(rf_p) v(rf_n) v(if_p) v(if_n) v(vcc) i(vcc)
.endc
.end

* iq_image: I and Q outputs for the wanted tone at 915 MHz and for the image at 895 MHz, logic held in reset
.param rf_freq=915meg
.include $ROOT/benches/iq_circuit.sp

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 0.5u 0 40p
wrdata iq_wanted.txt v(rf_p) v(rf_n) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)
alterparam rf_freq=895meg
reset
tran 10p 0.5u 0 40p
wrdata iq_image.txt v(rf_p) v(rf_n) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)
.endc
.end

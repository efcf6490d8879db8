* iq: I and Q conversion gain, their balance and supply power from one 915 MHz tone, logic held in reset
.param rf_freq=915meg
.include $ROOT/benches/iq_circuit.sp

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p 0.5u 0 40p
wrdata iq.txt v(rf_p) v(rf_n) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(vcc) i(vcc)
.endc
.end

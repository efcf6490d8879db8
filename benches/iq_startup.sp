bias cell start-up and PD release with the loads of the I/Q macro

* SUPPLY AND PD
vcc vcc 0 pwl(0 0 1u {vdd})
vpd pd_drive 0 pwl(0 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0)
xrpd pd_drive pd 0 rppd w=1u l=4u b=0 m=1

* both channels' loads, and the LO buffer's sinks on the tail line with the network's coupling capacitors
.include $ROOT/benches/bias_loads.sp
x1 vcc 0 pd ntail vb_pair vb_quad sense sense bias
xloads_i vcc 0 ntail vb_pair vb_quad bias_loads
xloads_q vcc 0 ntail vb_pair vb_quad bias_loads
xlobuf vcc 0 ntail pd lo_p lo_n lo_bp lo_bn lo_buffer
rlop lo_p 0 50
rlon lo_n 0 50
clobp lo_bp 0 2.4p
clobn lo_bn 0 2.4p

.tran 2n 11u
.include $ROOT/benches/startup_settle.sp

.end

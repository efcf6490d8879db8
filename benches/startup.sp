bias cell start-up and PD release

* SUPPLY AND PD
vcc vcc 0 pwl(0 0 1u {vdd})
vpd pd_drive 0 pwl(0 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0)
xrpd pd_drive pd 0 rppd w=1u l=4u b=0 m=1

.include $ROOT/benches/bias_loads.sp
x1 vcc 0 pd ntail vb_pair vb_quad sense sense bias
xloads vcc 0 ntail vb_pair vb_quad bias_loads

.tran 2n 11u

.include $ROOT/benches/startup_settle.sp

.end

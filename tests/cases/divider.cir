* Resistor divider and RC low-pass, reference tables for the wrdata reader
V1 in 0 dc 0 ac 1 sin(0 0.2 920meg)
V2 top in dc 0 sin(0 0.05 10meg)
R1 top out 1k
R2 out 0 1k
R3 top lp 1k
C1 lp 0 10p

.control
set wr_singlescale
set wr_vecnames
tran 50p 100n
wrdata divider_tran.txt v(out) v(top)
ac dec 2 1meg 100meg
wrdata divider_ac.txt v(lp) v(out)
.endc
.end

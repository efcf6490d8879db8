* Calibration controls tied to the reset state of the logic (trim code 16, calibration off), for the small-signal
* benches, which run the analog part without the logic.
.subckt reset_ties vcc gnd trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp
rt0 trim0 gnd 1k
rt1 trim1 gnd 1k
rt2 trim2 gnd 1k
rt3 trim3 gnd 1k
rt4 trim4 vcc 1k
rhalf half gnd 1k
rfs fast_settle gnd 1k
rcal cal_en gnd 1k
rce comp_en gnd 1k
rst strobe gnd 1k
ccomp comp gnd 5f
rcomp comp gnd 100meg
.ends

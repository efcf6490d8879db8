* Calibration controls tied to the reset state of the logic (trim code 16, calibration off) by the kit's tie
* cells, for the benches that run the analog part without the logic. comp drives the logic's input buffer.
.subckt reset_ties vcc gnd trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp
xtrim0 trim0 vcc gnd sg13g2_tielo
xtrim1 trim1 vcc gnd sg13g2_tielo
xtrim2 trim2 vcc gnd sg13g2_tielo
xtrim3 trim3 vcc gnd sg13g2_tielo
xtrim4 trim4 vcc gnd sg13g2_tiehi
xhalf half vcc gnd sg13g2_tielo
xfast_settle fast_settle vcc gnd sg13g2_tielo
xcal_en cal_en vcc gnd sg13g2_tielo
xcomp_en comp_en vcc gnd sg13g2_tielo
xstrobe strobe vcc gnd sg13g2_tielo
xcomp_buf comp_in comp vcc gnd sg13g2_buf_1
.ends

* analog part with its controls tied to the reset state
.subckt mixer_reset vcc gnd rf_p rf_n lo_p lo_n if_p if_n pd
xanalog vcc gnd rf_p rf_n lo_p lo_n if_p if_n pd
+ trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp mixer_analog
xties vcc gnd trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp reset_ties
.ends

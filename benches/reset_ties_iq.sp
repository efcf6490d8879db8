* I/Q analog part with its calibration controls tied to the reset state, for the benches that run without the logic
.subckt mixer_iq_reset vcc gnd rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd
xanalog vcc gnd rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4
+ half fast_settle cal_en comp_en strobe comp_i comp_q mixer_iq_analog
xties_i vcc gnd trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 half fast_settle cal_en comp_en strobe comp_i reset_ties
xtrim_q0 trim_q0 vcc gnd sg13g2_tielo
xtrim_q1 trim_q1 vcc gnd sg13g2_tielo
xtrim_q2 trim_q2 vcc gnd sg13g2_tielo
xtrim_q3 trim_q3 vcc gnd sg13g2_tielo
xtrim_q4 trim_q4 vcc gnd sg13g2_tiehi
xcomp_q_buf comp_q_in comp_q vcc gnd sg13g2_buf_1
.ends

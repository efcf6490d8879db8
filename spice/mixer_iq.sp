* 915 MHz I/Q downconversion mixer, top level

.include wire_loads.sp
.include cal_logic_iq.sp
.include cal_logic_iq_routed.sp

* CHANNEL
* The single macro's signal path from the pair's bases to the IF pins, with its offset trim and comparator
.subckt mixer_iq_channel vcc gnd ntail vb_pair pd bp bn qp qn if_p if_n
+ trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp
xcore bp bn qp qn c1 c2 e1 e2 x y op on gnd mixer_core
xtail vcc gnd ntail pd e1 e2 x y c1 c2 core_tail
xfilter vcc op on gnd if_filter
xpost vcc gnd ntail vb_pair pd fast_settle cal_en op on if_p if_n post_amp
xdac vcc gnd ntail trim0 trim1 trim2 trim3 trim4 half if_p if_n trim_dac
xcomp vcc gnd ntail if_p if_n strobe comp_en comp comparator

xwl_tail ntail gnd wl_core_tail
xwl_filter op on gnd wl_if_filter
xwl_post if_p if_n gnd wl_post_amp
.ends

* ANALOG PART
* One RF input drives both pairs, and one LO buffer drives the quadrature network for both quads.
.subckt mixer_iq_analog vcc gnd rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4
+ half fast_settle cal_en comp_en strobe comp_i comp_q
xbias vcc gnd pd ntail vb_pair vb_quad bias_loop bias_loop bias
xrf rf_p rf_n vb_pair bp bn gnd rf_input
xlobuf vcc gnd ntail pd lo_p lo_n lo_bp lo_bn lo_buffer
xloquad lo_bp lo_bn vb_quad qi_p qi_n qq_p qq_n gnd lo_quadrature

xi vcc gnd ntail vb_pair pd bp bn qi_p qi_n ifi_p ifi_n
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 half fast_settle cal_en comp_en strobe comp_i mixer_iq_channel
xq vcc gnd ntail vb_pair pd bp bn qq_p qq_n ifq_p ifq_n
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 half fast_settle cal_en comp_en strobe comp_q mixer_iq_channel

* estimated wire loads, the RF and LO routes running to both channels
xwl_bias ntail vb_pair vb_quad gnd wl_bias
xwl_rf bp bn gnd wl_rf_iq
xwl_loi qi_p qi_n gnd wl_lo_iq
xwl_loq qq_p qq_n gnd wl_lo_iq
.ends

* MACRO
* Logic in d_cosim behind transistor-level standard cells
.subckt mixer_iq vcc gnd rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd clk rst_n ready
xanalog vcc gnd rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4
+ half fast_settle cal_en comp_en strobe comp_i comp_q mixer_iq_analog
xlogic vcc gnd clk pd rst_n comp_i comp_q
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4
+ half fast_settle cal_en comp_en strobe ready cal_logic_iq
.ends

* MACRO WITH ROUTED LOGIC
.subckt mixer_iq_routed vcc gnd rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd clk rst_n ready
xanalog vcc gnd rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4
+ half fast_settle cal_en comp_en strobe comp_i comp_q mixer_iq_analog
xlogic vcc gnd clk pd rst_n comp_i comp_q
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4
+ half fast_settle cal_en comp_en strobe ready cal_logic_iq_routed
.ends

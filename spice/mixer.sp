* 915 MHz downconversion mixer, top level

.include wire_loads.sp
.include cal_logic.sp
.include cal_logic_routed.sp

* ANALOG PART
* Every analog block with the calibration controls as ports. The logic sits in the parents below.
.subckt mixer_analog vcc gnd rf_p rf_n lo_p lo_n if_p if_n pd
+ trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp
xbias vcc gnd pd ntail vb_pair vb_quad bias_loop bias_loop bias
xrf rf_p rf_n vb_pair bp bn gnd rf_input
xlo lo_p lo_n vb_quad qp qn gnd lo_input
xcore bp bn qp qn c1 c2 e1 e2 x y op on gnd mixer_core
xtail vcc gnd ntail pd e1 e2 x y c1 c2 core_tail
xfilter vcc op on gnd if_filter
xpost vcc gnd ntail vb_pair pd fast_settle cal_en op on if_p if_n post_amp
xdac vcc gnd ntail trim0 trim1 trim2 trim3 trim4 half if_p if_n trim_dac
xcomp vcc gnd ntail if_p if_n strobe comp_en comp comparator

* estimated wire loads, one set per leaf
xwl_bias ntail vb_pair vb_quad gnd wl_bias
xwl_rf bp bn gnd wl_rf_input
xwl_lo qp qn gnd wl_lo_input
xwl_tail ntail gnd wl_core_tail
xwl_filter op on gnd wl_if_filter
xwl_post if_p if_n gnd wl_post_amp
.ends

* MACRO
* Logic in d_cosim behind transistor-level standard cells.
.subckt mixer vcc gnd rf_p rf_n lo_p lo_n if_p if_n pd clk rst_n ready
xanalog vcc gnd rf_p rf_n lo_p lo_n if_p if_n pd
+ trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp mixer_analog
xlogic vcc gnd clk pd rst_n comp trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en
+ comp_en strobe ready cal_logic
.ends

* MACRO WITH ROUTED LOGIC
* The routed logic at transistor level in place of d_cosim, so that its leakage is simulated.
.subckt mixer_routed vcc gnd rf_p rf_n lo_p lo_n if_p if_n pd clk rst_n ready
xanalog vcc gnd rf_p rf_n lo_p lo_n if_p if_n pd
+ trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp mixer_analog
xlogic vcc gnd clk pd rst_n comp trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en
+ comp_en strobe ready cal_logic_routed
.ends

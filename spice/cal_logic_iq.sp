.subckt cal_logic_iq vcc gnd clk pd rst_n comp_i comp_q
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4
+ half fast_settle cal_en comp_en strobe ready

* POWER SWITCH CONTROL
* The header pMOS on header_gate is only in the routed logic's wrapper, because the d_cosim core has no supply.
Xpd_inv pd_b pd vcc gnd sg13g2_inv_1
Xheader_drv header_gate pd_b vcc gnd sg13g2_inv_1

* CLOCK GATE
Xclk_gate clk_n clk pd_b vcc gnd sg13g2_nand2_1

* WAKE DELAY
* pd_in rises with pd but falls 10 to 15 ns after it, so the core powers up in reset with its outputs isolated.
Xwake_res pd_b wake_delay gnd rppd w=0.5u l=96u b=0 m=1
Xwake_cap wake_delay gnd cap_cmim w=14u l=14u
Xpd_hold pd_in pd_b wake_delay vcc gnd sg13g2_nand2_1

* INPUT BUFFERS
Xrst_buf rst_n_in rst_n vcc gnd sg13g2_buf_1
Xcomp_i_buf comp_i_in comp_i vcc gnd sg13g2_buf_1
Xcomp_q_buf comp_q_in comp_q vcc gnd sg13g2_buf_1

* SEQUENCER
* The d_cosim model stands for the gated core.
* Equal thresholds leave no unknown band, which Icarus would take as a second clock edge.
Ainputs [clk_n pd_in rst_n_in comp_i_in comp_q_in] [d_clk_n d_pd d_rst_n d_comp_i d_comp_q] cal_iq_adc
.model cal_iq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ngspice lowercases this path, so the project must not sit below a folder with capitals in its name.
Asequencer [d_clk_n d_pd d_rst_n d_comp_i d_comp_q]
+ [d_trim_i0 d_trim_i1 d_trim_i2 d_trim_i3 d_trim_i4 d_trim_q0 d_trim_q1 d_trim_q2 d_trim_q3 d_trim_q4
+ d_half d_fast_settle d_cal_en d_comp_en d_strobe d_ready] cal_iq_sequencer
.model cal_iq_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_cosim_iq.vvp"] delay=100p

Aoutputs [d_trim_i0 d_trim_i1 d_trim_i2 d_trim_i3 d_trim_i4 d_trim_q0 d_trim_q1 d_trim_q2 d_trim_q3 d_trim_q4
+ d_half d_fast_settle d_cal_en d_comp_en d_strobe d_ready]
+ [trim_i0_out trim_i1_out trim_i2_out trim_i3_out trim_i4_out
+ trim_q0_out trim_q1_out trim_q2_out trim_q3_out trim_q4_out
+ half_out fast_settle_out cal_en_out comp_en_out strobe_out ready_out] cal_iq_dac
.model cal_iq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* OUTPUT ISOLATION
* Every output is held low while pd_in is high.
Xtrim_i0_iso trim_i0 pd_in trim_i0_out vcc gnd sg13g2_nor2b_1
Xtrim_i1_iso trim_i1 pd_in trim_i1_out vcc gnd sg13g2_nor2b_1
Xtrim_i2_iso trim_i2 pd_in trim_i2_out vcc gnd sg13g2_nor2b_1
Xtrim_i3_iso trim_i3 pd_in trim_i3_out vcc gnd sg13g2_nor2b_1
Xtrim_i4_iso trim_i4 pd_in trim_i4_out vcc gnd sg13g2_nor2b_1
Xtrim_q0_iso trim_q0 pd_in trim_q0_out vcc gnd sg13g2_nor2b_1
Xtrim_q1_iso trim_q1 pd_in trim_q1_out vcc gnd sg13g2_nor2b_1
Xtrim_q2_iso trim_q2 pd_in trim_q2_out vcc gnd sg13g2_nor2b_1
Xtrim_q3_iso trim_q3 pd_in trim_q3_out vcc gnd sg13g2_nor2b_1
Xtrim_q4_iso trim_q4 pd_in trim_q4_out vcc gnd sg13g2_nor2b_1
Xhalf_iso half pd_in half_out vcc gnd sg13g2_nor2b_1
Xfast_settle_iso fast_settle pd_in fast_settle_out vcc gnd sg13g2_nor2b_1
Xcal_en_iso cal_en pd_in cal_en_out vcc gnd sg13g2_nor2b_1
Xcomp_en_iso comp_en pd_in comp_en_out vcc gnd sg13g2_nor2b_1
Xstrobe_iso strobe pd_in strobe_out vcc gnd sg13g2_nor2b_1
Xready_iso ready pd_in ready_out vcc gnd sg13g2_nor2b_1
.ends cal_logic_iq

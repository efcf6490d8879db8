.subckt cal_logic vcc gnd clk pd rst_n comp trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe ready

* POWER SWITCH CONTROL
* The header pMOS on header_gate is only in the routed logic's wrapper, because the d_cosim core has no supply.
Xpd_inv pd_b pd vcc gnd sg13g2_inv_1
Xheader_drv header_gate pd_b vcc gnd sg13g2_inv_1

* CLOCK GATE
Xclk_gate clk_n clk pd_b vcc gnd sg13g2_nand2_1

* WAKE DELAY
* pd_in rises with pd but falls 10 to 15 ns after it, so the core powers up in reset with its outputs isolated.
* An RC sets the delay because one dlygate4sd3_1 gives 0.26 ns and leaks 15 nA (ff, 85 C, transistor level).
Xwake_res pd_b wake_delay gnd rppd w=0.5u l=96u b=0 m=1
Xwake_cap wake_delay gnd cap_cmim w=14u l=14u
Xpd_hold pd_in pd_b wake_delay vcc gnd sg13g2_nand2_1

* INPUT BUFFERS
Xrst_buf rst_n_in rst_n vcc gnd sg13g2_buf_1
Xcomp_buf comp_in comp vcc gnd sg13g2_buf_1

* SEQUENCER
* The d_cosim model stands for the gated core.
* Equal thresholds leave no unknown band, which Icarus would take as a second clock edge.
Ainputs [clk_n pd_in rst_n_in comp_in] [d_clk_n d_pd d_rst_n d_comp] cal_adc
.model cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ngspice lowercases this path, so the project must not sit below a folder with capitals in its name.
Asequencer [d_clk_n d_pd d_rst_n d_comp]
+ [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_half d_fast_settle d_cal_en d_comp_en d_strobe d_ready] cal_sequencer
.model cal_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_cosim.vvp"] delay=100p

Aoutputs [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_half d_fast_settle d_cal_en d_comp_en d_strobe d_ready]
+ [trim0_out trim1_out trim2_out trim3_out trim4_out half_out fast_settle_out cal_en_out comp_en_out strobe_out ready_out] cal_dac
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* OUTPUT ISOLATION
* Every output is held low while pd_in is high. In that state nor2b_1 leaks half as much as and2_1 (ff, 85 C).
Xtrim0_iso trim0 pd_in trim0_out vcc gnd sg13g2_nor2b_1
Xtrim1_iso trim1 pd_in trim1_out vcc gnd sg13g2_nor2b_1
Xtrim2_iso trim2 pd_in trim2_out vcc gnd sg13g2_nor2b_1
Xtrim3_iso trim3 pd_in trim3_out vcc gnd sg13g2_nor2b_1
Xtrim4_iso trim4 pd_in trim4_out vcc gnd sg13g2_nor2b_1
Xhalf_iso half pd_in half_out vcc gnd sg13g2_nor2b_1
Xfast_settle_iso fast_settle pd_in fast_settle_out vcc gnd sg13g2_nor2b_1
Xcal_en_iso cal_en pd_in cal_en_out vcc gnd sg13g2_nor2b_1
Xcomp_en_iso comp_en pd_in comp_en_out vcc gnd sg13g2_nor2b_1
Xstrobe_iso strobe pd_in strobe_out vcc gnd sg13g2_nor2b_1
Xready_iso ready pd_in ready_out vcc gnd sg13g2_nor2b_1
.ends cal_logic

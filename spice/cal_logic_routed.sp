.subckt cal_logic_routed vcc gnd clk pd rst_n comp trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en
+ strobe ready

* POWER SWITCH
* 0.3 um is near the least leakage for a given on-resistance. At 20 MHz the core drops about 1 mV on average and
* 140 mV at its busiest clock edge, and the header leaks 36 nA when off (ff, 85 C, synthesised core).
Xpd_inv pd_b pd vcc gnd sg13g2_inv_1
Xheader_drv header_gate pd_b vcc gnd sg13g2_inv_1
Xheader vdd_core header_gate vcc vcc sg13_lv_pmos w=80u l=0.3u ng=16 m=1

* CLOCK GATE
Xclk_gate clk_n clk pd_b vcc gnd sg13g2_nand2_1

* WAKE DELAY
* pd_in rises with pd but falls 10 to 15 ns after it, so the core powers up in reset with its outputs isolated.
Xwake_res pd_b wake_delay gnd rppd w=0.5u l=96u b=0 m=1
Xwake_cap wake_delay gnd cap_cmim w=14u l=14u
Xpd_hold pd_in pd_b wake_delay vcc gnd sg13g2_nand2_1

* INPUT BUFFERS
Xrst_buf rst_n_in rst_n vcc gnd sg13g2_buf_1
Xcomp_buf comp_in comp vcc gnd sg13g2_buf_1

* SEQUENCER
* The routed core from the OpenROAD flow on the gated supply, pins in the order that write_spice gives them
Xcore cal_en_out clk_n comp_in comp_en_out fast_settle_out half_out pd_in ready_out rst_n_in strobe_out
+ vdd_core gnd trim0_out trim1_out trim2_out trim3_out trim4_out cal_fsm

* OUTPUT ISOLATION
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
.ends cal_logic_routed

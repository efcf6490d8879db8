// Real-number model of the mixer macro around the calibration sequencer.

`timescale 1ns / 1ps

module mixer_model #(
    parameter int    WAKE_CLOCKS        = 8,   // passed to cal_fsm
    parameter int    SETTLE_CLOCKS      = 16,
    parameter int    RECONNECT_CLOCKS   = 4,
    parameter string TESTBENCH_PLUSARGS = "",  // names of the testbench's own plusargs, between spaces
    parameter string CHANNEL            = "",  // "i" or "q" in the I/Q model, none in the single macro
    parameter real   TYPICAL_LO_PHASE   = 0.0  // typical lag of this channel's switching, degrees
) (
    input  logic       pd,       // high = asleep
    input  logic       clk,      // 20 MHz from the system
    input  logic       rst_n,    // asynchronous reset of the logic, low = reset
    input  real        rf,       // differential RF voltage at the pins, V
    input  real        lo,       // differential LO voltage at the pins, V
    output real        if_out,   // differential IF voltage at the pins, V
    output logic       ready,
    output logic [4:0] trim      // trim code, for observation
);

    localparam real PI = 3.14159265358979;
    localparam logic [4:0] MID_CODE = 5'd16;
    localparam int LO_HISTORY = 4096;

    // ANALOG PARAMETERS
    // Typical values come from the model bench at tt on the extracted core (signoff sim signoff/mixer.toml model
    // --corner tt), rounded to four digits. They apply only with +typical.
    real gm_s                    = 6.911e-3;       // pair, RF pins to quad collectors with the quad held, A/V
    real quad_conversion         = 0.6525;         // IF current per RF current through the switching quad
    real if_resistance_ohm       = 806.6;          // IF pole, low-frequency transimpedance at the quad collectors
    real if_pole_hz              = 41.66e6;
    real post_amp_gain           = 0.7909;         // quad collectors to IF pins, at the IF
    real post_amp_corner_hz      = 0.1611e6;       // high-pass corner, loop closed
    real post_amp_hold_corner_hz = 5.386e6;        // high-pass corner with fast_settle
    real iip3_dbm                = -1.18;          // at the pins, 100 ohm differential source
    real noise_density_v         = 3.011e-9;       // added DSB noise, input-referred, V/rtHz
    real offset_v                = -2.748e-3;      // IF offset at the mid code, half-LSB cell off
    real comparator_offset_v     = 0.0;            // comparator input at which its decision flips
    real dac_step0_v             = -5.279e-3;      // IF change as each trim bit turns on
    real dac_step1_v             = -10.47e-3;
    real dac_step2_v             = -20.98e-3;
    real dac_step3_v             = -42.05e-3;
    real dac_step4_v             = -84.28e-3;
    real dac_half_v              = 2.638e-3;       // IF change as the half-LSB cell turns on
    real bias_tau_s              = 67.7e-9;        // bias start-up, first order
    real wake_delay_s            = 12e-9;          // RC that holds the logic asleep after pd falls
    real comparator_delay_s      = 1e-9;           // strobe to decision
    real step_s                  = 10e-12;         // time step of the analog part
    int  noise_seed              = 1;

    // I/Q CHANNEL PARAMETERS
    // In the I/Q model the conversion, intercept, noise seed and LO phase are each channel's own, with the
    // channel's name appended (+quad_conversion_q=0.65). The LO phase is the lag of the channel's switching behind
    // the LO at the pins, at quadrature_hz, and is applied as the matching delay.
    real lo_phase_deg            = TYPICAL_LO_PHASE;
    real quadrature_hz           = 905e6;

    // PLUSARGS
    // Every parameter is set at time 0 by a plusarg of its own name (+gm_s=6.9e-3). A parameter without one stops
    // the run, unless +typical is given, and so does a plusarg that names neither a parameter nor one of
    // TESTBENCH_PLUSARGS, so a misspelt name can never leave a typical value in place.
    string known_plusargs = {"typical ", TESTBENCH_PLUSARGS};
    bit    typical_run;

    function automatic real given(input string name, input real typical);
        real value;
        known_plusargs = {known_plusargs, " ", name};
        if ($value$plusargs({name, "=%g"}, value)) return value;
        if (!typical_run) $fatal(1, "mixer_model: no +%s=, and no +typical", name);
        return typical;
    endfunction

    function automatic string own(input string name);
        return (CHANNEL == "") ? name : {name, "_", CHANNEL};
    endfunction

    // True when some name of the list, followed by "=", begins with prefix
    function automatic bit known_prefix(input string prefix);
        string names, name;
        names = {known_plusargs, " "};
        name  = "";
        for (int index = 0; index < names.len(); index++)
            if (names[index] != " ") name = $sformatf("%s%c", name, names[index]);
            else if (name.len() > 0) begin
                name = {name, "="};
                if (prefix.len() <= name.len() && name.substr(0, prefix.len() - 1) == prefix) return 1'b1;
                name = "";
            end
        return 1'b0;
    endfunction

    // Verilog cannot list the plusargs, so their names are found by growing a prefix one character at a time
    // while $test$plusargs still matches.
    task automatic check_plusargs(input string prefix);
        string longer, rest;
        for (int code = 33; code < 127; code++) begin
            longer = $sformatf("%s%c", prefix, code);
            if ($test$plusargs(longer)) begin
                if (!known_prefix(longer) && $value$plusargs({longer, "%s"}, rest))
                    $fatal(1, "mixer_model: unknown plusarg +%s%s", longer, rest);
                if (code != "=") check_plusargs(longer);
            end
        end
    endtask

    initial begin
        typical_run             = $test$plusargs("typical=") == 0 && $test$plusargs("typical");
        gm_s                    = given("gm_s", gm_s);
        quad_conversion         = given(own("quad_conversion"), quad_conversion);
        if_resistance_ohm       = given("if_resistance_ohm", if_resistance_ohm);
        if_pole_hz              = given("if_pole_hz", if_pole_hz);
        post_amp_gain           = given("post_amp_gain", post_amp_gain);
        post_amp_corner_hz      = given("post_amp_corner_hz", post_amp_corner_hz);
        post_amp_hold_corner_hz = given("post_amp_hold_corner_hz", post_amp_hold_corner_hz);
        iip3_dbm                = given(own("iip3_dbm"), iip3_dbm);
        noise_density_v         = given("noise_density_v", noise_density_v);
        offset_v                = given("offset_v", offset_v);
        comparator_offset_v     = given("comparator_offset_v", comparator_offset_v);
        dac_step0_v             = given("dac_step0_v", dac_step0_v);
        dac_step1_v             = given("dac_step1_v", dac_step1_v);
        dac_step2_v             = given("dac_step2_v", dac_step2_v);
        dac_step3_v             = given("dac_step3_v", dac_step3_v);
        dac_step4_v             = given("dac_step4_v", dac_step4_v);
        dac_half_v              = given("dac_half_v", dac_half_v);
        bias_tau_s              = given("bias_tau_s", bias_tau_s);
        wake_delay_s            = given("wake_delay_s", wake_delay_s);
        comparator_delay_s      = given("comparator_delay_s", comparator_delay_s);
        step_s                  = given("step_s", step_s);
        noise_seed              = int'(given(own("noise_seed"), noise_seed));
        if (CHANNEL != "") begin
            // both channels read the same plusargs, so each accepts the other's own names
            known_plusargs = {known_plusargs, " quad_conversion_i quad_conversion_q iip3_dbm_i iip3_dbm_q"};
            known_plusargs = {known_plusargs, " noise_seed_i noise_seed_q lo_phase_deg_i lo_phase_deg_q"};
            lo_phase_deg  = given(own("lo_phase_deg"), lo_phase_deg);
            quadrature_hz = given("quadrature_hz", quadrature_hz);
            if (lo_phase_deg < 0.0 || lo_phase_deg / 360.0 / quadrature_hz > (LO_HISTORY - 2) * step_s)
                $fatal(1, "mixer_model: lo_phase_deg_%s of %g is outside 0 to %g degrees", CHANNEL, lo_phase_deg,
                       360.0 * quadrature_hz * (LO_HISTORY - 2) * step_s);
        end
        check_plusargs("");
    end

    // LOGIC
    // The clock enters through a NAND with pd low, and the sequencer sees pd through the wake RC, so it stays
    // cleared for a few nanoseconds after the analog part starts.
    logic clk_n, pd_in;
    logic comp = 1'b0;
    logic [4:0] code;
    logic half, fast_settle, cal_en, comp_en, strobe, sequencer_ready;

    logic powered = 1'b0;
    logic sequencer_rst_n;

    assign clk_n           = ~(clk & ~pd);
    assign sequencer_rst_n = !powered || rst_n;

    // Power-on: pd_in is pulsed high once at time zero, so the sequencer starts cleared whatever the order in
    // which a testbench sets pd and rst_n.
    initial begin
        pd_in = 1'b0;
        #0.001 pd_in = 1'b1;
        #0.001 powered = 1'b1;
        pd_in = pd;
    end

    always @(pd)
        if (powered) begin
            if (pd) pd_in = 1'b1;
            else begin
                #(wake_delay_s * 1e9);
                if (!pd) pd_in = 1'b0;
            end
        end

    cal_fsm #(
        .WAKE_CLOCKS      (WAKE_CLOCKS),
        .SETTLE_CLOCKS    (SETTLE_CLOCKS),
        .RECONNECT_CLOCKS (RECONNECT_CLOCKS)
    ) sequencer (
        .clk_n       (clk_n),
        .pd          (pd_in),
        .rst_n       (sequencer_rst_n),
        .comp        (comp),
        .trim        (code),
        .half        (half),
        .fast_settle (fast_settle),
        .cal_en      (cal_en),
        .comp_en     (comp_en),
        .strobe      (strobe),
        .ready       (sequencer_ready)
    );

    // output isolation of the logic while pd_in is high
    logic [4:0] dac_code;
    logic       dac_half, hold_bases;

    assign dac_code   = pd_in ? 5'd0 : code;
    assign dac_half   = !pd_in && half;
    assign hold_bases = pd || (!pd_in && fast_settle);
    assign ready      = !pd_in && sequencer_ready;
    assign trim       = code;

    // COMPARATOR
    // It decides on the rising strobe and holds until the next one, and comp_en low clears it.
    always @(posedge strobe)
        if (comp_en) comp <= #(comparator_delay_s * 1e9) (if_out > comparator_offset_v);

    always @(negedge comp_en) comp <= 1'b0;

    // TRANSFER FUNCTIONS
    // Cubic with its intercept at a pin amplitude of ip3_v, flat past its peak at ip3_v / 2.
    function automatic real compressed(input real v, input real ip3_v);
        real peak;
        peak = ip3_v / 2.0;
        if (v > peak) v = peak;
        if (v < -peak) v = -peak;
        return v - 4.0 / (3.0 * ip3_v * ip3_v) * v * v * v;
    endfunction

    function automatic real sign(input real v);
        return (v > 0.0) ? 1.0 : ((v < 0.0) ? -1.0 : 0.0);
    endfunction

    // Hard switching averaged over the step, with the LO crossing placed between samples by linear interpolation.
    // A sign taken at the samples alone would alias LO harmonics near the step rate onto the IF.
    function automatic real switching(input real v, input real v_before);
        real after;
        if (sign(v) == sign(v_before) || v == v_before) return sign(v);
        after = v / (v - v_before);
        return sign(v) * after + sign(v_before) * (1.0 - after);
    endfunction

    function automatic real dac_v(input logic [4:0] bits, input logic half_on);
        return bits[0] * dac_step0_v + bits[1] * dac_step1_v + bits[2] * dac_step2_v
             + bits[3] * dac_step3_v + bits[4] * dac_step4_v + half_on * dac_half_v;
    endfunction

    // ANALOG STATE
    real bias        = 0.0;                        // bias current, share of its final value
    real if_pole     = 0.0;                        // voltage across the quad loads, V
    real base_level  = 0.0;                        // slow part of the post-amplifier input, V
    real core_rf     = 0.0;                        // pair output current, A
    real quad_if     = 0.0;                        // quad output current, A
    real noise_if    = 0.0;                        // added noise at the quad output, A
    real post_signal = 0.0;                        // post-amplifier signal at the IF pins, V
    real offset_if   = 0.0;                        // IF offset with the trim code, V
    real lo_before   = 0.0;                        // LO at the step before, V
    real lo_switch   = 0.0;                        // LO that drives this channel's quad, V
    real lo_history [LO_HISTORY];                  // LO at the pins, one sample a step
    int  lo_index    = 0;

    initial if_out = 0.0;

    // LO at the pins some steps ago, interpolated between the stored samples
    function automatic real delayed_lo(input real steps);
        int  whole;
        real share, newer, older;
        whole = int'($floor(steps));
        share = steps - whole;
        newer = lo_history[(lo_index - whole + LO_HISTORY) % LO_HISTORY];
        older = lo_history[(lo_index - whole - 1 + LO_HISTORY) % LO_HISTORY];
        return newer + share * (older - newer);
    endfunction

    // ANALOG PART
    // Every step_s the RF is taken through the pair, the quad, the IF pole and the post-amplifier, whose
    // high-pass state is pinned to its input while fast_settle holds the bases.
    initial begin
        real ip3_v, pole_share, bias_share, base_share, noise_sigma, hold_share, corner_share;

        // The first step waits for the power-on pulse, so the trim code is known. A run that starts awake starts
        // biased, as a transistor deck does from its operating point with pd low.
        wait (powered) #0;
        if (pd === 1'b0) bias = 1.0;

        forever begin
            ip3_v        = $sqrt(2.0 * 100.0 * 1e-3 * 10.0 ** (iip3_dbm / 10.0));
            pole_share   = 1.0 - $exp(-2.0 * PI * if_pole_hz * step_s);
            bias_share   = 1.0 - $exp(-step_s / bias_tau_s);
            corner_share = 1.0 - $exp(-2.0 * PI * post_amp_corner_hz * step_s);
            hold_share   = 1.0 - $exp(-2.0 * PI * post_amp_hold_corner_hz * step_s);
            base_share   = hold_bases ? hold_share : corner_share;
            noise_sigma  = noise_density_v * $sqrt(1.0 / (2.0 * step_s));

            // LO delay of the I/Q channel
            lo_index             = (lo_index + 1) % LO_HISTORY;
            lo_history[lo_index] = lo;
            lo_switch            = (CHANNEL == "") ? lo
                                 : delayed_lo(lo_phase_deg / 360.0 / quadrature_hz / step_s);

            if (pd) begin
                bias        = 0.0;
                if_pole     = 0.0;
                base_level  = 0.0;
                core_rf     = 0.0;
                quad_if     = 0.0;
                post_signal = 0.0;
                offset_if   = 0.0;
                if_out      = 0.0;
                lo_before   = lo_switch;
            end else begin
                // bias start-up
                bias = bias + (1.0 - bias) * bias_share;

                // pair and quad
                // Noise is added after the quad as both sidebands of a white input density, so the harmonics of
                // the LO fold none of it.
                core_rf  = bias * gm_s * compressed(rf, ip3_v);
                noise_if = bias * gm_s * quad_conversion * $sqrt(2.0) * noise_sigma
                         * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
                quad_if  = quad_conversion * PI / 2.0 * switching(lo_switch, lo_before) * core_rf + noise_if;

                // IF pole and post-amplifier
                if_pole     = if_pole + (if_resistance_ohm * quad_if - if_pole) * pole_share;
                base_level  = base_level + (if_pole - base_level) * base_share;
                post_signal = post_amp_gain * (if_pole - base_level);

                // offset and trim
                offset_if = bias * (offset_v + dac_v(dac_code, dac_half) - dac_v(MID_CODE, 1'b0));
                if_out    = post_signal + offset_if;
                lo_before = lo_switch;
            end

            #(step_s * 1e9);
        end
    end

endmodule

// Self-checking testbench of cal_fsm calibrating the real-number model of the macro.

`timescale 1ns/1ps

module mixer_model_tb;

    localparam real CLOCK_PERIOD      = 50.0;
    localparam real LO_HALF_PERIOD    = 1e9 / 905e6 / 2.0;
    localparam real LO_AMPLITUDE_V    = 0.2;
    localparam real TOLERANCE_V       = 10e-6;
    localparam real NOISY_TOLERANCE_V = 1.5e-3;   // about 10 sigma of the model's IF noise

    // The analog part of the model steps at 1 ns instead of its own 10 ps, because the RF input is quiet and
    // the bench runs several hundred wake-ups. The last case runs at the model's own step and noise.
    localparam real BENCH_STEP_S = 1e-9;

    localparam int         WAKE_CLOCKS      = 8;
    localparam int         SETTLE_CLOCKS    = 16;
    localparam int         RECONNECT_CLOCKS = 4;
    localparam int         BITS             = 5;
    localparam int         SAR_CLOCKS       = 2 * BITS;
    localparam logic [4:0] MID_CODE         = 5'd16;

    // Rising clk edges counted from the release of pd or rst_n, two of them in the wake synchroniser
    localparam int WAKE_EDGE      = 3;
    localparam int SETTLE_EDGE    = WAKE_EDGE + WAKE_CLOCKS;
    localparam int SAR_EDGE       = SETTLE_EDGE + SETTLE_CLOCKS;
    localparam int RECONNECT_EDGE = SAR_EDGE + SAR_CLOCKS;
    localparam int HOLD_EDGE      = RECONNECT_EDGE + RECONNECT_CLOCKS;
    localparam int LAST_EDGE      = HOLD_EDGE + 8;

    logic       clk = 1'b0;
    logic       pd, rst_n;
    real        rf = 0.0;
    real        lo = LO_AMPLITUDE_V;
    real        if_out;
    logic       ready;
    logic [4:0] trim;

    int          failures       = 0;
    int          edges          = 0;
    int          ready_rises    = 0;
    int          ready_edge     = -1;
    int          strobes        = 0;
    real         if_tolerance_v = TOLERANCE_V;
    string       case_name      = "power-on";
    logic [31:0] codes_reached  = '0;

    // CLOCK, LO AND EDGE COUNT
    always #(CLOCK_PERIOD / 2) clk = ~clk;
    always #(LO_HALF_PERIOD) lo = -lo;

    always @(posedge clk) if (pd === 1'b0) edges++;

    always @(posedge ready) begin
        ready_rises++;
        ready_edge = edges;
    end

    always @(posedge dut.sequencer.strobe) strobes++;

    mixer_model #(
        .WAKE_CLOCKS      (WAKE_CLOCKS),
        .SETTLE_CLOCKS    (SETTLE_CLOCKS),
        .RECONNECT_CLOCKS (RECONNECT_CLOCKS)
    ) dut (
        .pd, .clk, .rst_n, .rf, .lo, .if_out, .ready, .trim
    );

    // REFERENCE
    // IF at a code, from the model's DAC steps and its offset at the mid code with the half-LSB cell off
    function automatic real dac_v(input logic [4:0] code, input logic half_on);
        return code[0] * dut.dac_step0_v + code[1] * dut.dac_step1_v + code[2] * dut.dac_step2_v
             + code[3] * dut.dac_step3_v + code[4] * dut.dac_step4_v + half_on * dut.dac_half_v;
    endfunction

    function automatic real expected_if(input logic [4:0] code, input logic half_on);
        return dut.offset_v + dac_v(code, half_on) - dac_v(MID_CODE, 1'b0);
    endfunction

    function automatic real half_lsb_v();
        return dut.dac_half_v < 0.0 ? -dut.dac_half_v : dut.dac_half_v;
    endfunction

    // The comparator keeps a trial bit while the IF stays above its offset
    function automatic logic [4:0] expected_code();
        logic [4:0] code = '0;
        for (int bit_index = BITS - 1; bit_index >= 0; bit_index--)
            if (expected_if(code | 5'(1 << bit_index), 1'b1) > dut.comparator_offset_v) code |= 5'(1 << bit_index);
        return code;
    endfunction

    // Bound on the residual at a code: half an LSB, or what the half-LSB cell leaves of a wider step next to the
    // code, because the DAC's binary weights come from the transistors and are not exact
    function automatic real residual_bound_v(input logic [4:0] code);
        real bound = half_lsb_v();
        real gap;
        if (code < 5'd31) begin
            gap = expected_if(code, 1'b0) - expected_if(code + 5'd1, 1'b0);
            gap = gap < 0.0 ? -gap : gap;
            if (gap - half_lsb_v() > bound) bound = gap - half_lsb_v();
        end
        if (code > 5'd0) begin
            gap = expected_if(code - 5'd1, 1'b0) - expected_if(code, 1'b0);
            gap = gap < 0.0 ? -gap : gap;
            if (gap - half_lsb_v() > bound) bound = gap - half_lsb_v();
        end
        return bound;
    endfunction

    // Offsets that some code brings within half an LSB of the comparator's offset
    function automatic bit in_range();
        return dut.comparator_offset_v >= expected_if(5'd31, 1'b0) - half_lsb_v()
            && dut.comparator_offset_v <= expected_if(5'd0, 1'b0) + half_lsb_v();
    endfunction

    function automatic logic [5:0] expected_controls(input int edge_count);
        // {fast_settle, cal_en, comp_en, half, strobe, ready}
        if (edge_count < WAKE_EDGE)      return 6'b000000;
        if (edge_count < SETTLE_EDGE)    return 6'b111000;
        if (edge_count < SAR_EDGE)       return 6'b011000;
        if (edge_count < RECONNECT_EDGE) return 6'b011100 | 6'((edge_count - SAR_EDGE) % 2 << 1);
        if (edge_count < HOLD_EDGE)      return 6'b000000;
        return 6'b000001;
    endfunction

    // CHECKS
    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t, %s: %s (offset %0.3f mV, comparator offset %0.3f mV, trim %0d)", $realtime,
                 case_name, what, dut.offset_v * 1e3, dut.comparator_offset_v * 1e3, trim);
    endtask

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    task automatic check_if(input real expected, input string where);
        if (if_out != if_out || distance(if_out, expected) > if_tolerance_v)
            fail($sformatf("%s: if_out %0.4f mV, expected %0.4f mV", where, if_out * 1e3, expected * 1e3));
    endtask

    task automatic check_controls(input logic [5:0] expected, input string where);
        logic [5:0] seen;
        seen = {dut.sequencer.fast_settle, dut.sequencer.cal_en, dut.sequencer.comp_en, dut.sequencer.half,
                dut.sequencer.strobe, dut.sequencer.ready};
        if (seen !== expected) fail($sformatf("%s: controls %b, expected %b", where, seen, expected));
        if (ready !== expected[0]) fail($sformatf("%s: ready %b, expected %b", where, ready, expected[0]));
    endtask

    // Every output while pd or rst_n holds the logic cleared
    task automatic check_cleared(input string where);
        check_controls(6'b000000, where);
        if (trim !== MID_CODE) fail($sformatf("%s: trim %0d, expected %0d", where, trim, MID_CODE));
    endtask

    // Outputs 2 ns after a rising clk edge of a sequence. The bias has settled from SAR on.
    task automatic check_edge(input int edge_count, input string where);
        logic [4:0] final_code = expected_code();
        check_controls(expected_controls(edge_count), where);

        if (edge_count < SAR_EDGE) begin
            if (trim !== MID_CODE) fail($sformatf("%s: trim %0d before the search", where, trim));
        end else if (edge_count < RECONNECT_EDGE) begin
            int         bit_index = BITS - 1 - (edge_count - SAR_EDGE) / 2;
            logic [4:0] decided   = final_code >> (bit_index + 1) << (bit_index + 1);
            logic [4:0] trial     = decided | 5'(1 << bit_index);
            if (trim !== trial) fail($sformatf("%s: trim %b during bit %0d, expected %b", where, trim, bit_index, trial));
            check_if(expected_if(trim, 1'b1), where);
        end else begin
            if (trim !== final_code) fail($sformatf("%s: trim %0d after the search, expected %0d", where, trim, final_code));
            check_if(expected_if(trim, 1'b0), where);
        end
    endtask

    // Code and residual at ready, and the counts of the whole sequence
    task automatic check_result(input string where);
        logic [4:0] code = expected_code();
        if (trim !== code) fail($sformatf("%s: code %0d, expected %0d", where, trim, code));
        else if (!$isunknown(trim)) codes_reached[trim] = 1'b1;
        if (in_range() && (if_out != if_out
                           || distance(if_out, dut.comparator_offset_v) > residual_bound_v(trim) + if_tolerance_v))
            fail($sformatf("%s: residual %0.4f mV, beyond %0.4f mV of the comparator offset", where, if_out * 1e3,
                           residual_bound_v(trim) * 1e3));
        if (ready_rises != 1) fail($sformatf("%s: ready rose %0d times", where, ready_rises));
        if (ready_edge != HOLD_EDGE) fail($sformatf("%s: ready at clock %0d, expected %0d", where, ready_edge, HOLD_EDGE));
        if (strobes != BITS) fail($sformatf("%s: %0d strobes, expected %0d", where, strobes, BITS));
    endtask

    // SEQUENCE HELPERS
    // A release lands 10 ns after a clk edge (falling unless clock_high), clear of the model's wake delay.
    task automatic deassert(input bit reset_pin, input bit clock_high = 1'b0);
        if (clock_high) @(posedge clk);
        else            @(negedge clk);
        #10;
        if (reset_pin) rst_n = 1'b1;
        else           pd = 1'b0;
        edges       = 0;
        ready_rises = 0;
        ready_edge  = -1;
        strobes     = 0;
        #1 check_cleared("at release");
    endtask

    task automatic follow(input int last_edge, input string where);
        repeat (last_edge - edges) begin
            @(posedge clk);
            #2 check_edge(edges, $sformatf("%s, clock %0d", where, edges));
        end
    endtask

    // pd rising, then held for a few clocks, in which nothing may move
    task automatic power_down(input string where);
        int edges_before;
        #8 pd = 1'b1;
        #1 check_cleared({where, ", at pd"});
        #1 check_if(0.0, {where, ", at pd"});
        edges_before = edges;
        repeat (3) begin
            @(posedge clk);
            #2 check_cleared({where, ", in power-down"});
            check_if(0.0, {where, ", in power-down"});
        end
        if (edges != edges_before) fail({where, ": clock counted in power-down"});
    endtask

    task automatic calibrate(input real offset_v, input real comparator_offset_v, input string where);
        case_name               = where;
        dut.offset_v            = offset_v;
        dut.comparator_offset_v = comparator_offset_v;
        deassert(1'b0);
        follow(LAST_EDGE, "wake");
        check_result("at ready");
        power_down("after hold");
    endtask

    // pd or rst_n at a clock of the sequence, 10 ns after it (clk high) or 30 ns after it (clk low)
    task automatic interrupt(input int stop_edge, input bit with_reset, input bit late);
        int edges_before;
        case_name = $sformatf("%s %0d ns after clock %0d", with_reset ? "rst_n" : "pd", late ? 30 : 10, stop_edge);
        dut.offset_v            = 21.3e-3 - 2.1e-3 * stop_edge;
        dut.comparator_offset_v = 0.7e-3;
        deassert(1'b0);
        follow(stop_edge, "before");

        #(late ? 28 : 8);
        if (with_reset) rst_n = 1'b0;
        else            pd = 1'b1;
        #1 check_cleared("at once");
        if (!with_reset) #1 check_if(0.0, "at once");

        // Held for four clocks. In reset with pd low the analog path runs at the mid code, half-LSB cell off.
        edges_before = edges;
        repeat (4) begin
            @(posedge clk);
            #2 check_cleared("held");
            if (!with_reset) check_if(0.0, "held");
        end
        if (with_reset && stop_edge >= SETTLE_EDGE) check_if(expected_if(MID_CODE, 1'b0), "held in reset");
        if (!with_reset && edges != edges_before) fail("clock counted in power-down");

        // The next wake-up must search again, here for another code
        dut.offset_v = -dut.offset_v - 3.1e-3;
        deassert(with_reset);
        follow(LAST_EDGE, "next wake");
        check_result("next wake, at ready");
        power_down("next wake");
    endtask

    // CASES
    int  seed                  = 915;
    real comparator_offsets[3] = '{0.0, 1.9e-3, -2.3e-3};
    real lsb_v, model_step_s, model_noise_v;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        pd    = 1'b1;
        rst_n = 1'b0;
        #0;
        model_step_s        = dut.step_s;
        model_noise_v       = dut.noise_density_v;
        dut.step_s          = BENCH_STEP_S;
        dut.noise_density_v = 0.0;

        // Reset from time 0, then power-down with rst_n released
        #1 check_cleared("reset from time 0");
        check_if(0.0, "reset from time 0");
        #(3 * CLOCK_PERIOD) check_cleared("reset, clock running");
        rst_n = 1'b1;
        #(3 * CLOCK_PERIOD) check_cleared("power-down after reset");

        // Every code, each near the middle of its step, at three comparator offsets
        lsb_v = -dut.dac_step0_v;
        foreach (comparator_offsets[index])
            for (int code = 0; code < 32; code++)
                calibrate(comparator_offsets[index] + (code - 16) * lsb_v
                          + (int'($unsigned($random(seed)) % 801) - 400) * 1e-3 * lsb_v,
                          comparator_offsets[index], $sformatf("code %0d", code));
        if (codes_reached !== '1) fail($sformatf("codes reached %b", codes_reached));

        // Ends of the range, and just either side of decision levels
        calibrate(200e-3, 0.0, "offset +200 mV");
        calibrate(-200e-3, 0.0, "offset -200 mV");
        calibrate(100e-3, 1.9e-3, "offset +100 mV");
        calibrate(-100e-3, -2.3e-3, "offset -100 mV");
        for (int code = 0; code < 32; code += 5) begin
            calibrate((code - 16) * lsb_v + lsb_v / 2.0 + 20e-6, 0.0, $sformatf("above decision %0d", code));
            calibrate((code - 16) * lsb_v + lsb_v / 2.0 - 20e-6, 0.0, $sformatf("below decision %0d", code));
        end

        // Random offsets and comparator offsets
        repeat (30)
            calibrate((int'($unsigned($random(seed)) % 19001) - 9500) * 1e-5,
                      (int'($unsigned($random(seed)) % 601) - 300) * 1e-5, "random offset");

        // A second wake-up at the same offset finds the same code, a drifted one moves it
        calibrate(-23e-3, 0.0, "first wake at -23 mV");
        calibrate(-23e-3, 0.0, "second wake at -23 mV");
        calibrate(-18e-3, 0.0, "second wake after drift to -18 mV");

        // pd and rst_n at every clock of the sequence, at both clock phases
        for (int stop_edge = 0; stop_edge <= LAST_EDGE; stop_edge++)
            for (int late = 0; late < 2; late++) begin
                interrupt(stop_edge, 1'b0, late);
                interrupt(stop_edge, 1'b1, late);
            end

        // A pd pulse shorter than a clock in HOLD starts the whole sequence again
        case_name = "short pd pulse in hold";
        dut.offset_v = 30e-3;
        deassert(1'b0);
        follow(LAST_EDGE, "first wake");
        @(negedge clk);
        #5 pd = 1'b1;
        #1 check_cleared("pulse");
        #4 pd = 1'b0;
        edges        = 0;
        ready_rises  = 0;
        ready_edge   = -1;
        strobes      = 0;
        dut.offset_v = -40e-3;
        follow(LAST_EDGE, "after the pulse");
        check_result("after the pulse, at ready");
        power_down("after the pulse");

        // rst_n asserted and released in power-down, then a wake-up
        case_name = "rst_n in power-down";
        rst_n = 1'b0;
        #1 check_cleared("asserted");
        #(2 * CLOCK_PERIOD) rst_n = 1'b1;
        #(2 * CLOCK_PERIOD) check_cleared("released");
        calibrate(-4.4e-3, 0.0, "wake after rst_n in power-down");

        // pd released while rst_n is low waits for rst_n
        case_name = "pd released in reset";
        rst_n = 1'b0;
        dut.offset_v = 12e-3;
        deassert(1'b0);
        repeat (SAR_EDGE) begin
            @(posedge clk);
            #2 check_cleared("held");
        end
        check_if(expected_if(MID_CODE, 1'b0), "held");
        deassert(1'b1);
        follow(LAST_EDGE, "rst_n released");
        check_result("rst_n released, at ready");
        power_down("rst_n released");

        // pd released while clk is high
        case_name = "release with clk high";
        dut.offset_v = 44.4e-3;
        deassert(1'b0, 1'b1);
        follow(LAST_EDGE, "wake");
        check_result("at ready");
        power_down("after hold");

        // The model's own step and noise
        dut.step_s          = model_step_s;
        dut.noise_density_v = model_noise_v;
        if_tolerance_v      = NOISY_TOLERANCE_V;
        calibrate(-35.0e-3, 1.0e-3, "model's own step and noise");

        report();
    end

    initial begin
        #20ms;
        fail("watchdog");
        report();
    end

    task automatic report();
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule

// Self-checking testbench of cal_fsm_iq around stand-ins of the I and Q trim DACs and comparators.

`timescale 1ns/1ps

module cal_fsm_iq_tb;

    localparam real CLOCK_PERIOD = 50.0;
    localparam real LSB_MV       = 5.2;
    localparam real TOLERANCE_MV = 1e-6;

    localparam int WAKE_CLOCKS      = 8;
    localparam int SETTLE_CLOCKS    = 16;
    localparam int SAR_CLOCKS       = 10;
    localparam int RECONNECT_CLOCKS = 4;

    // Edges counted from the release of pd or rst_n, taken while clk is low
    localparam int WAKE_EDGE      = 3;
    localparam int SETTLE_EDGE    = WAKE_EDGE + WAKE_CLOCKS;
    localparam int SAR_EDGE       = SETTLE_EDGE + SETTLE_CLOCKS;
    localparam int RECONNECT_EDGE = SAR_EDGE + SAR_CLOCKS;
    localparam int HOLD_EDGE      = RECONNECT_EDGE + RECONNECT_CLOCKS;
    localparam int LAST_EDGE      = HOLD_EDGE + 8;

    localparam real PROMPT_NS = 5.0;   // comparator decision after the strobe rises
    localparam real LATE_NS   = 45.0;  // 5 ns before the edge that takes the decision

    logic       clk = 1'b0;
    logic       pd, rst_n;
    logic       clk_n;
    logic       comp_i, comp_q;
    logic [4:0] trim_i, trim_q;
    logic       half, fast_settle, cal_en, comp_en, strobe, ready;

    int  failures  = 0;
    int  edges     = 0;
    real offset_mv[2] = '{0.0, 0.0};             // channel 0 is I, 1 is Q
    real delay_ns[2]  = '{PROMPT_NS, PROMPT_NS};

    // CLOCK AND INPUT GATE
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    assign clk_n = ~(clk & ~pd);

    always @(negedge clk_n) edges++;

    cal_fsm_iq dut (
        .clk_n, .pd, .rst_n, .comp_i, .comp_q, .trim_i, .trim_q, .half, .fast_settle, .cal_en, .comp_en, .strobe,
        .ready
    );

    // DACS AND COMPARATORS
    function automatic logic [4:0] code_of(input int channel);
        return channel == 0 ? trim_i : trim_q;
    endfunction

    function automatic real residual_mv(input int channel, input logic [4:0] code, input logic half_on);
        return offset_mv[channel] - (2.0 * code - 31.0) * LSB_MV / 2.0 + (half_on ? LSB_MV / 2.0 : 0.0);
    endfunction

    // Each comp stays unknown outside its decision, so a sample taken at the wrong time poisons its code.
    logic [1:0] decided = 2'b00;
    logic [1:0] decision;

    for (genvar channel = 0; channel < 2; channel++) begin : comparator
        always @(posedge strobe) begin
            decision[channel] = comp_en && residual_mv(channel, code_of(channel), half) > 0.0;
            #(delay_ns[channel]) decided[channel] = strobe;
        end

        always @(negedge strobe) #1 decided[channel] = 1'b0;
    end

    assign comp_i = decided[0] ? decision[0] : 1'bx;
    assign comp_q = decided[1] ? decision[1] : 1'bx;

    // REFERENCE
    function automatic logic [4:0] expected_code(input int channel);
        for (int code = 31; code > 0; code--)
            if (residual_mv(channel, 5'(code), 1'b1) > 0.0) return 5'(code);
        return 5'd0;
    endfunction

    function automatic logic [5:0] expected_controls(input int edge_count);
        // {fast_settle, cal_en, comp_en, half, strobe, ready}
        if (edge_count < WAKE_EDGE)      return 6'b000000;
        if (edge_count < SETTLE_EDGE)    return 6'b111000;
        if (edge_count < SAR_EDGE)       return 6'b011000;
        if (edge_count < RECONNECT_EDGE) return {5'b01110, 1'b0} | 6'((edge_count - SAR_EDGE) % 2 << 1);
        if (edge_count < HOLD_EDGE)      return 6'b000000;
        return 6'b000001;
    endfunction

    // CHECKS
    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s (offsets I %0.2f mV, Q %0.2f mV, trim_i %b, trim_q %b)", $time, what,
                 offset_mv[0], offset_mv[1], trim_i, trim_q);
    endtask

    task automatic check_controls(input logic [5:0] expected, input string where);
        logic [5:0] seen = {fast_settle, cal_en, comp_en, half, strobe, ready};
        if (seen !== expected) fail($sformatf("%s: controls %b, expected %b", where, seen, expected));
    endtask

    task automatic check_cleared(input string where);
        if (trim_i !== 5'd16 || trim_q !== 5'd16) fail({where, ": codes not 16"});
    endtask

    // During a strobe the decided bits match the final code, the trial bit is set and lower bits are clear.
    task automatic check_trial(input int edge_count);
        int         bit_index = 4 - (edge_count - SAR_EDGE) / 2;
        logic [4:0] lower     = 5'((1 << bit_index) - 1);
        for (int channel = 0; channel < 2; channel++) begin
            logic [4:0] code       = code_of(channel);
            logic [4:0] final_code = expected_code(channel);
            if (code[bit_index] !== 1'b1 || (code & lower) !== 5'd0
                || (code >> (bit_index + 1)) !== (final_code >> (bit_index + 1)))
                fail($sformatf("channel %s: trial of bit %0d at edge %0d", channel ? "Q" : "I", bit_index,
                               edge_count));
        end
    endtask

    task automatic check_result(input string where);
        for (int channel = 0; channel < 2; channel++) begin
            logic [4:0] code     = code_of(channel);
            logic [4:0] expected = expected_code(channel);
            real        left     = residual_mv(channel, code, 1'b0);
            string      name     = channel ? "Q" : "I";
            if (code !== expected) fail($sformatf("%s: %s code %0d, expected %0d", where, name, code, expected));
            if (offset_mv[channel] > -83.2 && offset_mv[channel] <= 83.2
                && (left > LSB_MV / 2.0 + TOLERANCE_MV || left < -LSB_MV / 2.0 - TOLERANCE_MV))
                fail($sformatf("%s: %s residual %0.3f mV", where, name, left));
        end
    endtask

    // SEQUENCE HELPERS
    task automatic deassert(input bit reset_pin);
        @(negedge clk);
        #10;
        if (reset_pin) rst_n = 1'b1;
        else           pd = 1'b0;
        edges = 0;
    endtask

    // Follow the release edge by edge up to last_edge, checking every output 2 ns after each edge
    task automatic follow(input int last_edge, input string where);
        while (edges < last_edge) begin
            @(negedge clk_n);
            #2;
            check_controls(expected_controls(edges), $sformatf("%s, edge %0d", where, edges));
            if (expected_controls(edges) & 6'b000010) check_trial(edges);
        end
    endtask

    // pd clears both codes as well as the state
    task automatic power_down();
        #10 pd = 1'b1;
        #1 check_cleared("after pd");
        check_controls(6'b000000, "after pd");
        repeat (3) @(posedge clk);
    endtask

    task automatic calibrate(input real offset_i, input real offset_q, input string where);
        offset_mv = '{offset_i, offset_q};
        deassert(1'b0);
        follow(LAST_EDGE, where);
        check_result(where);
        power_down();
    endtask

    // Cut a sequence at an edge with pd or rst_n, then check that the next release runs it all
    task automatic interrupt(input int stop_edge, input bit with_reset);
        string where = $sformatf("%s after edge %0d", with_reset ? "rst_n" : "pd", stop_edge);
        int    edges_before;

        offset_mv = '{21.3 - 2.1 * stop_edge, -30.1 + 1.7 * stop_edge};
        deassert(1'b0);
        follow(stop_edge, where);

        // Alternate the clock phase at which the interruption lands
        #(stop_edge % 2 ? 30 : 10);
        if (with_reset) rst_n = 1'b0;
        else            pd = 1'b1;
        #1 check_cleared({where, ", at once"});
        check_controls(6'b000000, {where, ", at once"});

        // Nothing moves while held in OFF, whether or not the clock is gated
        edges_before = edges;
        repeat (4) begin
            @(posedge clk);
            #2;
            check_controls(6'b000000, {where, ", while held"});
            check_cleared({where, ", while held"});
        end
        if (!with_reset && edges != edges_before) fail({where, ": gated clock toggled in power-down"});

        deassert(with_reset);
        follow(LAST_EDGE, {where, ", next wake"});
        check_result({where, ", next wake"});
        power_down();
    endtask

    // CASES
    // I and Q offsets in mV side by side, with codes on both sides of mid-scale and at both ends
    real offsets_i[] = '{0.0, 12.0, -12.0, 1.3, -2.6, 5.2, 7.7, -9.1, 33.3, -70.4, 79.9, -83.0, 83.2, -83.1,
                         100.0, -200.0, 0.0, -83.1};
    real offsets_q[] = '{0.0, -12.0, 12.0, -1.3, 2.6, -5.2, 7.7, -15.0, -41.6, 60.2, -79.9, 83.0, -83.1, 83.2,
                         -100.0, 200.0, 83.2, 0.0};

    int seed = 915;

    initial begin
        // Reset with the clock running and pd low
        pd    = 1'b0;
        rst_n = 1'b1;
        #5 rst_n = 1'b0;
        #1 check_cleared("reset");
        check_controls(6'b000000, "reset");
        repeat (3) @(posedge clk);
        #2 check_controls(6'b000000, "reset with clock");

        // Reset release with pd low starts the sequence
        offset_mv = '{12.0, -23.0};
        deassert(1'b1);
        follow(LAST_EDGE, "first wake from reset");
        check_result("first wake from reset");
        if (trim_i === trim_q) fail("first wake from reset: I and Q codes equal");

        // Calibration over offset pairs, each a further wake-up
        power_down();
        foreach (offsets_i[index])
            calibrate(offsets_i[index], offsets_q[index],
                      $sformatf("offsets %0.1f and %0.1f mV", offsets_i[index], offsets_q[index]));
        repeat (40) calibrate($unsigned($random(seed)) % 16641 / 100.0 - 83.1,
                              $unsigned($random(seed)) % 16641 / 100.0 - 83.1, "random offsets");

        // A late comparator on one channel must not disturb the other
        for (int channel = 0; channel < 2; channel++) begin
            delay_ns[channel] = LATE_NS;
            calibrate(-36.4, 27.1, $sformatf("late comparator on %s", channel ? "Q" : "I"));
            calibrate(47.0, -3.3, $sformatf("late comparator on %s", channel ? "Q" : "I"));
            repeat (10) calibrate($unsigned($random(seed)) % 16641 / 100.0 - 83.1,
                                  $unsigned($random(seed)) % 16641 / 100.0 - 83.1,
                                  $sformatf("late comparator on %s, random offsets", channel ? "Q" : "I"));
            delay_ns[channel] = PROMPT_NS;
        end

        // A second wake-up with the same offsets finds the same codes, a drift on one channel moves only its code
        calibrate(-23.0, 18.0, "first wake at -23 and 18 mV");
        calibrate(-23.0, 18.0, "second wake at -23 and 18 mV");
        calibrate(-23.0, 9.0, "second wake after Q drift to 9 mV");
        calibrate(-14.0, 9.0, "second wake after I drift to -14 mV");

        // pd and rst_n at every edge of the sequence
        for (int stop_edge = 0; stop_edge <= LAST_EDGE; stop_edge++) interrupt(stop_edge, 1'b0);
        for (int stop_edge = 0; stop_edge <= LAST_EDGE; stop_edge++) interrupt(stop_edge, 1'b1);

        // rst_n released during power-down waits for pd
        rst_n = 1'b0;
        #1 check_cleared("reset during power-down");
        #100 deassert(1'b1);
        repeat (5) @(posedge clk);
        #2 check_controls(6'b000000, "rst_n released in power-down");
        calibrate(-4.4, 4.4, "wake after rst_n released in power-down");

        // pd released while clk is high makes an active edge at once, which the synchroniser may take
        offset_mv = '{44.4, -61.0};
        @(posedge clk);
        #10 pd = 1'b0;
        edges = 0;
        while (ready !== 1'b1 && edges <= HOLD_EDGE + 2) @(negedge clk_n) #2;
        if (edges != HOLD_EDGE && edges != HOLD_EDGE + 1) fail($sformatf("release with clk high: ready after edge %0d", edges));
        check_result("release with clk high");
        power_down();

        report();
    end

    // A stuck sequence ends the run as a failure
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

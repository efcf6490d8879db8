// Self-checking testbench of cal_fsm around a stand-in of the trim DAC and the comparator.

`timescale 1ns/1ps

module cal_fsm_tb;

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

    logic       clk = 1'b0;
    logic       pd, rst_n;
    logic       clk_n;
    logic       comp;
    logic [4:0] trim;
    logic       half, fast_settle, cal_en, comp_en, strobe, ready;

    int  failures       = 0;
    int  edges          = 0;
    real offset_mv      = 0.0;

    // CLOCK AND INPUT GATE
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    assign clk_n = ~(clk & ~pd);

    always @(negedge clk_n) edges++;

    cal_fsm dut (
        .clk_n, .pd, .rst_n, .comp, .trim, .half, .fast_settle, .cal_en, .comp_en, .strobe, .ready
    );

    // DAC AND COMPARATOR
    function automatic real residual_mv(input logic [4:0] code, input logic half_on);
        return offset_mv - (2.0 * code - 31.0) * LSB_MV / 2.0 + (half_on ? LSB_MV / 2.0 : 0.0);
    endfunction

    // comp stays unknown outside a decision, so a sample taken at the wrong time poisons trim.
    logic decided = 1'b0;
    logic decision;

    always @(posedge strobe) begin
        decision = comp_en && residual_mv(trim, half) > 0.0;
        #5 decided = strobe;
    end

    always @(negedge strobe) #1 decided = 1'b0;

    assign comp = decided ? decision : 1'bx;

    // REFERENCE
    function automatic logic [4:0] expected_code();
        for (int code = 31; code > 0; code--)
            if (residual_mv(5'(code), 1'b1) > 0.0) return 5'(code);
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
        $display("FAIL at %0t ns: %s (offset %0.2f mV, trim %b)", $time, what, offset_mv, trim);
    endtask

    task automatic check_controls(input logic [5:0] expected, input string where);
        logic [5:0] seen = {fast_settle, cal_en, comp_en, half, strobe, ready};
        if (seen !== expected) fail($sformatf("%s: controls %b, expected %b", where, seen, expected));
    endtask

    // During a strobe the decided bits match the final code, the trial bit is set and lower bits are clear.
    task automatic check_trial(input int edge_count);
        int         bit_index = 4 - (edge_count - SAR_EDGE) / 2;
        logic [4:0] lower     = 5'((1 << bit_index) - 1);
        logic [4:0] final_code = expected_code();
        if (trim[bit_index] !== 1'b1 || (trim & lower) !== 5'd0 || (trim >> (bit_index + 1)) !== (final_code >> (bit_index + 1)))
            fail($sformatf("trial of bit %0d at edge %0d", bit_index, edge_count));
    endtask

    task automatic check_result(input string where);
        logic [4:0] code = expected_code();
        real        left = residual_mv(trim, 1'b0);
        if (trim !== code) fail($sformatf("%s: code %0d, expected %0d", where, trim, code));
        if (offset_mv > -83.2 && offset_mv <= 83.2 && (left > LSB_MV / 2.0 + TOLERANCE_MV || left < -LSB_MV / 2.0 - TOLERANCE_MV))
            fail($sformatf("%s: residual %0.3f mV", where, left));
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

    // pd clears the code as well as the state
    task automatic power_down();
        #10 pd = 1'b1;
        #1 if (trim !== 5'd16) fail("trim not 16 after pd");
        check_controls(6'b000000, "after pd");
        repeat (3) @(posedge clk);
    endtask

    task automatic calibrate(input real offset, input string where);
        offset_mv = offset;
        deassert(1'b0);
        follow(LAST_EDGE, where);
        check_result(where);
        power_down();
    endtask

    // Cut a sequence at an edge with pd or rst_n, then check that the next release runs it all
    task automatic interrupt(input int stop_edge, input bit with_reset);
        string      where = $sformatf("%s after edge %0d", with_reset ? "rst_n" : "pd", stop_edge);
        int         edges_before;

        offset_mv = 21.3 - 2.1 * stop_edge;
        deassert(1'b0);
        follow(stop_edge, where);

        // Alternate the clock phase at which the interruption lands
        #(stop_edge % 2 ? 30 : 10);
        if (with_reset) rst_n = 1'b0;
        else            pd = 1'b1;
        #1 if (trim !== 5'd16) fail({where, ": trim not reset to 16"});
        check_controls(6'b000000, {where, ", at once"});

        // Nothing moves while held in OFF, whether or not the clock is gated
        edges_before = edges;
        repeat (4) begin
            @(posedge clk);
            #2;
            check_controls(6'b000000, {where, ", while held"});
            if (trim !== 5'd16) fail({where, ": trim left 16 while held"});
        end
        if (!with_reset && edges != edges_before) fail({where, ": gated clock toggled in power-down"});

        deassert(with_reset);
        follow(LAST_EDGE, {where, ", next wake"});
        check_result({where, ", next wake"});
        power_down();
    endtask

    // CASES
    real offsets[] = '{0.0, 1.3, -1.3, 2.6, -2.6, 5.2, -5.2, 7.7, -9.1, 15.0, -15.0, 33.3, -41.6,
                       60.2, -70.4, 79.9, -79.9, 83.0, -83.0, 83.2, -83.1, 100.0, -100.0, 200.0, -200.0};

    int seed = 915;

    initial begin
        // Reset with the clock running and pd low
        pd    = 1'b0;
        rst_n = 1'b1;
        #5 rst_n = 1'b0;
        #1 if (trim !== 5'd16) fail("trim not 16 in reset");
        check_controls(6'b000000, "reset");
        repeat (3) @(posedge clk);
        #2 check_controls(6'b000000, "reset with clock");

        // Reset release with pd low starts the sequence
        offset_mv = 12.0;
        deassert(1'b1);
        follow(LAST_EDGE, "first wake from reset");
        check_result("first wake from reset");

        // Calibration over offsets, each a further wake-up
        power_down();
        foreach (offsets[index]) calibrate(offsets[index], $sformatf("offset %0.1f mV", offsets[index]));
        repeat (40) calibrate($unsigned($random(seed)) % 16641 / 100.0 - 83.1, "random offset");

        // A second wake-up with the same offset finds the same code, a drifted one moves it
        calibrate(-23.0, "first wake at -23 mV");
        calibrate(-23.0, "second wake at -23 mV");
        calibrate(-18.0, "second wake after drift to -18 mV");

        // pd and rst_n at every edge of the sequence
        for (int stop_edge = 0; stop_edge <= LAST_EDGE; stop_edge++) interrupt(stop_edge, 1'b0);
        for (int stop_edge = 0; stop_edge <= LAST_EDGE; stop_edge++) interrupt(stop_edge, 1'b1);

        // rst_n released during power-down waits for pd
        rst_n = 1'b0;
        #1 if (trim !== 5'd16) fail("trim not 16 in reset during power-down");
        #100 deassert(1'b1);
        repeat (5) @(posedge clk);
        #2 check_controls(6'b000000, "rst_n released in power-down");
        calibrate(-4.4, "wake after rst_n released in power-down");

        // pd released while clk is high makes an active edge at once, which the synchroniser may take
        offset_mv = 44.4;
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
        #10ms;
        fail("watchdog");
        report();
    end

    task automatic report();
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule

// Reset test of cal_fsm_iq: no output of either channel may be unknown while rst_n is low.

`timescale 1ns/1ps

module logic_iq_reset_tb;

    localparam real CLOCK_PERIOD = 50.0;
    localparam int  CASES        = 6;
    localparam int  OUTPUTS      = 16;

    // CASES
    // Case index = 3 * pd level + clock mode, with clock mode 0 running, 1 stopped low, 2 stopped high
    logic [CASES-1:0] pd, rst_n, clk, clk_n;
    logic             clock = 1'b0;
    int               reset_unknowns = 0;

    always #(CLOCK_PERIOD / 2) clock = ~clock;

    // Every input is driven by this process at time 0, so that each change from x is an event that the
    // asynchronous resets see.
    initial begin
        for (int index = 0; index < CASES; index++) begin
            pd[index]    = index >= 3;
            rst_n[index] = 1'b0;
        end
    end

    for (genvar index = 0; index < CASES; index++) begin : run
        logic [4:0] trim_i, trim_q;
        logic       half, fast_settle, cal_en, comp_en, strobe, ready;

        always_comb
            case (index % 3)
                0:       clk[index] = clock;
                1:       clk[index] = 1'b0;
                default: clk[index] = 1'b1;
            endcase

        assign clk_n[index] = ~(clk[index] & ~pd[index]);

        cal_fsm_iq logic_iq (
            .clk_n (clk_n[index]), .pd (pd[index]), .rst_n (rst_n[index]), .comp_i (1'b0), .comp_q (1'b1),
            .trim_i, .trim_q, .half, .fast_settle, .cal_en, .comp_en, .strobe, .ready
        );
    end

    // COUNTING
    function automatic int unknown_bits(input logic [OUTPUTS-1:0] outputs);
        int count = 0;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) count += $isunknown(outputs[bit_index]);
        return count;
    endfunction

    task automatic count_unknowns(input int index, input int count, input string where);
        if (count != 0) begin
            reset_unknowns += count;
            $display("UNKNOWN at %t: %0d outputs, pd %b, clock mode %0d, %s", $time, count, pd[index], index % 3,
                     where);
        end
    endtask

    `define RESET_CHECK(index, when) \
        count_unknowns(index, unknown_bits({run[index].trim_i, run[index].trim_q, run[index].half, \
            run[index].fast_settle, run[index].cal_en, run[index].comp_en, run[index].strobe, run[index].ready}), \
            {"cal_fsm_iq ", when})

    task automatic check_all(input string when);
        `RESET_CHECK(0, when); `RESET_CHECK(1, when); `RESET_CHECK(2, when);
        `RESET_CHECK(3, when); `RESET_CHECK(4, when); `RESET_CHECK(5, when);
    endtask

    // SAMPLES
    // At 1 ns, after 2 clocks and after 10 clocks, with rst_n held low throughout
    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1 check_all("at 1 ns");
        #(2 * CLOCK_PERIOD) check_all("after 2 clocks");
        #(8 * CLOCK_PERIOD) check_all("after 10 clocks");
        $display("reset_unknown_outputs = %0d", reset_unknowns);
        $finish;
    end

endmodule

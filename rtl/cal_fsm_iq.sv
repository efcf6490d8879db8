// Offset calibration sequencer of the I/Q macro: cal_fsm for channel I, with the Q code searched on its strobes.

module cal_fsm_iq #(
    parameter int WAKE_CLOCKS      = 8,
    parameter int SETTLE_CLOCKS    = 16,
    parameter int RECONNECT_CLOCKS = 4,
    parameter int BITS             = 5
) (
    input  logic            clk_n,        // gated clock from the input NAND, active on its falling edge
    input  logic            pd,           // high = asleep
    input  logic            rst_n,
    input  logic            comp_i,       // 1 when v(ifi_p) > v(ifi_n)
    input  logic            comp_q,       // 1 when v(ifq_p) > v(ifq_n)
    output logic [BITS-1:0] trim_i,
    output logic [BITS-1:0] trim_q,
    output logic            half,
    output logic            fast_settle,
    output logic            cal_en,
    output logic            comp_en,
    output logic            strobe,
    output logic            ready
);

    localparam logic [BITS-1:0] MID_CODE = 1 << (BITS - 1);

    logic            clk, off_n;
    logic [BITS-1:0] trial_q, trim_q_next;

    // CHANNEL I AND SHARED CONTROLS
    cal_fsm #(
        .WAKE_CLOCKS      (WAKE_CLOCKS),
        .SETTLE_CLOCKS    (SETTLE_CLOCKS),
        .RECONNECT_CLOCKS (RECONNECT_CLOCKS),
        .BITS             (BITS)
    ) sequencer (
        .clk_n       (clk_n),
        .pd          (pd),
        .rst_n       (rst_n),
        .comp        (comp_i),
        .trim        (trim_i),
        .half        (half),
        .fast_settle (fast_settle),
        .cal_en      (cal_en),
        .comp_en     (comp_en),
        .strobe      (strobe),
        .ready       (ready)
    );

    // CHANNEL Q
    // Same clock and clear as the sequencer
    assign clk   = ~clk_n;
    assign off_n = rst_n & ~pd;

    // strobe is high at exactly the edges where the sequencer decides a bit of trim_i, so trim_q decides on the
    // same edges from comp_q. Every bit below the trial bit is clear during the search, so the trial bit is the
    // lowest set bit of the code, and after the last bit no trial bit is left.
    assign trial_q     = trim_q & (~trim_q + 1'b1);
    assign trim_q_next = comp_q ? (trim_q | (trial_q >> 1)) : ((trim_q & ~trial_q) | (trial_q >> 1));

    always_ff @(posedge clk or negedge off_n) begin
        if (!off_n)      trim_q <= MID_CODE;
        else if (strobe) trim_q <= trim_q_next;
    end

endmodule

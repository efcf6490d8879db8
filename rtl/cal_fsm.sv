// Offset calibration sequencer: wake-up timing, 5-bit SAR search of the trim code, hold.

module cal_fsm #(
    parameter int WAKE_CLOCKS      = 8,
    parameter int SETTLE_CLOCKS    = 16,
    parameter int RECONNECT_CLOCKS = 4,
    parameter int BITS             = 5
) (
    input  logic            clk_n,        // gated clock from the input NAND, active on its falling edge
    input  logic            pd,           // high = asleep
    input  logic            rst_n,
    input  logic            comp,         // 1 when v(if_p) > v(if_n)
    output logic [BITS-1:0] trim,
    output logic            half,
    output logic            fast_settle,
    output logic            cal_en,
    output logic            comp_en,
    output logic            strobe,
    output logic            ready
);

    localparam int SAR_CLOCKS = 2 * BITS;
    localparam int LONGEST = (WAKE_CLOCKS > SETTLE_CLOCKS)
                           ? ((WAKE_CLOCKS > SAR_CLOCKS) ? WAKE_CLOCKS : SAR_CLOCKS)
                           : ((SETTLE_CLOCKS > SAR_CLOCKS) ? SETTLE_CLOCKS : SAR_CLOCKS);
    localparam int COUNT_BITS = (LONGEST > RECONNECT_CLOCKS) ? $clog2(LONGEST) : $clog2(RECONNECT_CLOCKS);
    localparam logic [BITS-1:0] MID_CODE = 1 << (BITS - 1);

    // Each state is coded by the outputs that it drives, so every output comes straight from a flop.
    // The last bit tells RECONNECT and HOLD from the states before the search.
    typedef enum logic [4:0] {    // {ready, half, cal_en, fast_settle, searched}
        OFF       = 5'b0_0_0_0_0,
        WAKE      = 5'b0_0_1_1_0,
        SETTLE    = 5'b0_0_1_0_0,
        SAR       = 5'b0_1_1_0_0,
        RECONNECT = 5'b0_0_0_0_1,
        HOLD      = 5'b1_0_0_0_1
    } state_t;

    (* fsm_encoding = "none" *)
    state_t                state;
    state_t                state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic [BITS-1:0]       trim_next;
    logic [1:0]            wake_sync;
    logic                  clk, off_n, awake;
    logic [COUNT_BITS-1:0] sar_step;
    logic [BITS-1:0]       sar_bit;
    logic                  second_clock, last_bit;

    // Every flop takes the rising edge of the pin clock, the falling edge of clk_n.
    // A rising pd drives clk_n high, so it never makes an active edge while the reset lands.
    assign clk = ~clk_n;

    // pd and rst_n both clear the sequencer and the code at once
    assign off_n = rst_n & ~pd;

    // WAKE RELEASE
    always_ff @(posedge clk or negedge off_n) begin
        if (!off_n) wake_sync <= 2'b00;
        else        wake_sync <= {wake_sync[0], 1'b1};
    end

    // NEXT STATE
    assign awake        = wake_sync[1];
    assign sar_step     = count >> 1;
    assign sar_bit      = MID_CODE >> sar_step;
    assign second_clock = count[0];
    assign last_bit     = sar_bit[0];

    always_comb begin
        state_next = state;
        count_next = count + 1'b1;
        trim_next  = trim;

        case (state)
            OFF: begin
                count_next = '0;
                if (awake) state_next = WAKE;
            end

            WAKE:
                if (count == COUNT_BITS'(WAKE_CLOCKS - 1)) begin
                    state_next = SETTLE;
                    count_next = '0;
                end

            SETTLE:
                if (count == COUNT_BITS'(SETTLE_CLOCKS - 1)) begin
                    state_next = SAR;
                    count_next = '0;
                    trim_next  = MID_CODE;
                end

            // The trial bit is set one clock before the strobe so the DAC settles first.
            // The decided bit and the next trial bit change on the same edge.
            SAR:
                if (second_clock) begin
                    trim_next = comp ? (trim | (sar_bit >> 1)) : ((trim & ~sar_bit) | (sar_bit >> 1));
                    if (last_bit) begin
                        state_next = RECONNECT;
                        count_next = '0;
                    end
                end

            RECONNECT:
                if (count == COUNT_BITS'(RECONNECT_CLOCKS - 1)) begin
                    state_next = HOLD;
                    count_next = '0;
                end

            HOLD:
                count_next = '0;

            default: begin
                state_next = OFF;
                count_next = '0;
            end
        endcase
    end

    // SEQUENCER REGISTERS
    always_ff @(posedge clk or negedge off_n) begin
        if (!off_n) begin
            state  <= OFF;
            count  <= '0;
            strobe <= 1'b0;
        end else begin
            state  <= state_next;
            count  <= count_next;
            strobe <= state_next == SAR && count_next[0];
        end
    end

    assign {ready, half, cal_en, fast_settle} = state[4:1];
    assign comp_en = cal_en;

    // TRIM CODE
    // The code is not kept through power-down because every wake-up searches it again.
    // The core's supply is gated, so pd must clear it along with the state.
    always_ff @(posedge clk or negedge off_n) begin
        if (!off_n) trim <= MID_CODE;
        else        trim <= trim_next;
    end

endmodule

// Real-number model of the I/Q mixer macro, two channels of the single macro's model on one RF input.

`timescale 1ns / 1ps

module mixer_iq_model #(
    parameter int    WAKE_CLOCKS        = 8,   // passed to cal_fsm
    parameter int    SETTLE_CLOCKS      = 16,
    parameter int    RECONNECT_CLOCKS   = 4
) (
    input  logic       pd,       // high = asleep
    input  logic       clk,      // 20 MHz from the system
    input  logic       rst_n,    // asynchronous reset of the logic, low = reset
    input  real        rf,       // differential RF voltage at the pins, V
    input  real        lo,       // differential LO voltage at the pins, V
    output real        ifi_out,  // differential I and Q IF voltages at the pins, V
    output real        ifq_out,
    output logic       ready,
    output logic [4:0] trim_i,   // trim codes, for observation
    output logic [4:0] trim_q
);

    logic ready_i, ready_q;

    // CHANNELS
    // Each channel carries its own sequencer. Both start from the same pd and clock, so their searches run side
    // by side as the I/Q logic runs them, and ready waits for both. Icarus 13 cannot hand a string parameter
    // down through a module, so a testbench with plusargs of its own sets each channel's TESTBENCH_PLUSARGS by
    // defparam.
    mixer_model #(
        .WAKE_CLOCKS        (WAKE_CLOCKS),
        .SETTLE_CLOCKS      (SETTLE_CLOCKS),
        .RECONNECT_CLOCKS   (RECONNECT_CLOCKS),
        .CHANNEL            ("i"),
        .TYPICAL_LO_PHASE   (0.0)
    ) channel_i (.pd, .clk, .rst_n, .rf, .lo, .if_out(ifi_out), .ready(ready_i), .trim(trim_i));

    mixer_model #(
        .WAKE_CLOCKS        (WAKE_CLOCKS),
        .SETTLE_CLOCKS      (SETTLE_CLOCKS),
        .RECONNECT_CLOCKS   (RECONNECT_CLOCKS),
        .CHANNEL            ("q"),
        .TYPICAL_LO_PHASE   (90.0)
    ) channel_q (.pd, .clk, .rst_n, .rf, .lo, .if_out(ifq_out), .ready(ready_q), .trim(trim_q));

    assign ready = ready_i && ready_q;

endmodule

// Wrapper that presents cal_fsm to the ngspice d_cosim model as one input and one output vector.

`timescale 1ps / 1ps

// Element 0 of each vector is the first node of the d_cosim instance.
module cal_cosim (
    input  logic [0:3]  d_in,  // clk_n, pd, rst_n, comp
    output logic [0:10] d_out  // trim0 to trim4, half, fast_settle, cal_en, comp_en, strobe, ready
);

    logic [4:0] trim;

    cal_fsm sequencer (
        .clk_n       (d_in[0]),
        .pd          (d_in[1]),
        .rst_n       (d_in[2]),
        .comp        (d_in[3]),
        .trim        (trim),
        .half        (d_out[5]),
        .fast_settle (d_out[6]),
        .cal_en      (d_out[7]),
        .comp_en     (d_out[8]),
        .strobe      (d_out[9]),
        .ready       (d_out[10])
    );

    assign d_out[0:4] = {trim[0], trim[1], trim[2], trim[3], trim[4]};

endmodule

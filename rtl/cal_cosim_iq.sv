// Wrapper that presents cal_fsm_iq to the ngspice d_cosim model as one input and one output vector.

`timescale 1ps / 1ps

// Element 0 of each vector is the first node of the d_cosim instance.
module cal_cosim_iq (
    input  logic [0:4]  d_in,  // clk_n, pd, rst_n, comp_i, comp_q
    output logic [0:15] d_out  // trim_i0 to 4, trim_q0 to 4, half, fast_settle, cal_en, comp_en, strobe, ready
);

    logic [4:0] trim_i, trim_q;

    cal_fsm_iq sequencer (
        .clk_n       (d_in[0]),
        .pd          (d_in[1]),
        .rst_n       (d_in[2]),
        .comp_i      (d_in[3]),
        .comp_q      (d_in[4]),
        .trim_i      (trim_i),
        .trim_q      (trim_q),
        .half        (d_out[10]),
        .fast_settle (d_out[11]),
        .cal_en      (d_out[12]),
        .comp_en     (d_out[13]),
        .strobe      (d_out[14]),
        .ready       (d_out[15])
    );

    assign d_out[0:4] = {trim_i[0], trim_i[1], trim_i[2], trim_i[3], trim_i[4]};
    assign d_out[5:9] = {trim_q[0], trim_q[1], trim_q[2], trim_q[3], trim_q[4]};

endmodule

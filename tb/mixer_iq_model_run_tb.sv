// Stimulus of the transistor benches applied to the I/Q mixer model, with both IF outputs written as a table.

`timescale 1ns / 1ps

module mixer_iq_model_run_tb;

    localparam real PI = 3.14159265358979;

    // STIMULUS
    // Defaults are those of the gain bench: logic in reset, awake from the start, a -30 dBm tone at 915 MHz.
    real   rf_v       = 14.14e-3;  // peak of each tone at the pins, differential
    real   rf_hz      = 915e6;
    real   rf2_hz     = 0.0;       // second tone, none when 0
    real   lo_v       = 0.4;       // peak of the open-circuit LO, differential
    real   lo_hz      = 905e6;
    real   stop_s     = 1.5e-6;
    real   record_s   = 0.5e-6;    // first time written
    real   sample_s   = 10e-12;
    real   pd_fall_s  = -1.0;      // wake-up run when not negative, with the RF tone from ready
    real   rst_rise_s = 0.15e-6;
    string out_file   = "model.txt";

    logic pd, clk = 1'b0, rst_n;
    real  rf = 0.0, lo = 0.0, ifi_out, ifq_out;
    logic ready;
    logic [4:0] trim_i, trim_q;
    int   table_file;
    bit   wake_run;

    mixer_iq_model dut (.pd, .clk, .rst_n, .rf, .lo, .ifi_out, .ifq_out, .ready, .trim_i, .trim_q);

    // Icarus 13 binds only a literal here, so the list is a macro.
    `define RUN_PLUSARGS "rf_v rf_hz rf2_hz lo_v lo_hz stop_s record_s sample_s pd_fall_s rst_rise_s out"
    defparam dut.channel_i.TESTBENCH_PLUSARGS = `RUN_PLUSARGS;
    defparam dut.channel_q.TESTBENCH_PLUSARGS = `RUN_PLUSARGS;

    always #25 clk = ~clk;

    initial begin
        if ($value$plusargs("rf_v=%g", rf_v)) ;
        if ($value$plusargs("rf_hz=%g", rf_hz)) ;
        if ($value$plusargs("rf2_hz=%g", rf2_hz)) ;
        if ($value$plusargs("lo_v=%g", lo_v)) ;
        if ($value$plusargs("lo_hz=%g", lo_hz)) ;
        if ($value$plusargs("stop_s=%g", stop_s)) ;
        if ($value$plusargs("record_s=%g", record_s)) ;
        if ($value$plusargs("sample_s=%g", sample_s)) ;
        if ($value$plusargs("pd_fall_s=%g", pd_fall_s)) ;
        if ($value$plusargs("rst_rise_s=%g", rst_rise_s)) ;
        if ($value$plusargs("out=%s", out_file)) ;
        wake_run = pd_fall_s >= 0.0;

        table_file = $fopen(out_file, "w");
        if (table_file == 0) begin
            $display("mixer_iq_model_run_tb: cannot write %s", out_file);
            $fatal(1);
        end
        $fdisplay(table_file, "time rf ifi_out ifq_out pd ready trim_i trim_q");

        // POWER AND RESET
        pd    = wake_run;
        rst_n = 1'b0;
        if (wake_run) begin
            fork
                #(rst_rise_s * 1e9) rst_n = 1'b1;
                #(pd_fall_s * 1e9) pd = 1'b0;
            join
        end
    end

    // SOURCES AND TABLE
    // The LO has flat tops and edges near 110 ps, as in the benches.
    // The table starts one sample in, once the model's power-on has cleared the sequencer.
    initial begin
        real now, tone;
        #(sample_s * 1e9);
        forever begin
            now  = $realtime * 1e-9;
            tone = $cos(2.0 * PI * rf_hz * now);
            if (rf2_hz > 0.0) tone = tone + $cos(2.0 * PI * rf2_hz * now);
            if (wake_run && !ready) tone = 0.0;
            rf = rf_v * tone;
            lo = lo_v * $tanh(3.5 * $sin(2.0 * PI * lo_hz * now));
            if (now >= record_s * (1.0 - 1e-12))
                $fdisplay(table_file, "%.6e %.9e %.9e %.9e %0d %0d %0d %0d", now, rf, ifi_out, ifq_out, pd, ready,
                          trim_i, trim_q);
            if (now >= stop_s * (1.0 - 1e-12)) begin
                $fclose(table_file);
                $finish;
            end
            #(sample_s * 1e9);
        end
    end

endmodule

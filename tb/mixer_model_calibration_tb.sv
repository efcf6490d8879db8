// Wake-ups of the mixer model over mismatch draws of the IF offset, the trim DAC and the comparator.

`timescale 1ns / 1ps

module mixer_model_calibration_tb;

    // DRAWS
    // Sigmas are inputs of the record. Each DAC cell's current spreads as one unit cell over the square root of
    // its unit count, since a binary cell is that many units in parallel.
    int    draws              = 1000;
    int    seed               = 1;
    real   offset_sigma_v     = 15e-3;
    real   comparator_sigma_v = 0.9e-3;
    real   unit_sigma         = 0.02;      // relative, one unit cell
    real   settle_s           = 0.3e-6;    // from ready to the reading
    string out_file           = "calibration.txt";

    logic pd = 1'b1, clk = 1'b0, rst_n = 1'b0;
    real  rf = 0.0, lo = 0.0, if_out;
    logic ready;
    logic [4:0] trim;

    real nominal_offset_v, nominal_step_v [5], nominal_half_v;
    real offset_v, after_v, ready_s, pd_fall_s;
    int  table_file;
    bit  timed_out;

    mixer_model #(
        .TESTBENCH_PLUSARGS ("draws seed offset_sigma_v comparator_sigma_v unit_sigma settle_s out")
    ) dut (.pd, .clk, .rst_n, .rf, .lo, .if_out, .ready, .trim);

    always #25 clk = ~clk;

    initial begin
        if ($value$plusargs("draws=%d", draws)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("offset_sigma_v=%g", offset_sigma_v)) ;
        if ($value$plusargs("comparator_sigma_v=%g", comparator_sigma_v)) ;
        if ($value$plusargs("unit_sigma=%g", unit_sigma)) ;
        if ($value$plusargs("settle_s=%g", settle_s)) ;
        if ($value$plusargs("out=%s", out_file)) ;

        table_file = $fopen(out_file, "w");
        if (table_file == 0) begin
            $display("mixer_model_calibration_tb: cannot write %s", out_file);
            $fatal(1);
        end
        $fdisplay(table_file, "draw offset_v comparator_offset_v after_v code ready_us");

        // nominal values, after the model has read its plusargs
        #1;
        nominal_offset_v  = dut.offset_v;
        nominal_step_v[0] = dut.dac_step0_v;
        nominal_step_v[1] = dut.dac_step1_v;
        nominal_step_v[2] = dut.dac_step2_v;
        nominal_step_v[3] = dut.dac_step3_v;
        nominal_step_v[4] = dut.dac_step4_v;
        nominal_half_v    = dut.dac_half_v;
        #100 rst_n = 1'b1;

        for (int draw = 0; draw < draws; draw++) begin
            // MISMATCH, asleep
            pd = 1'b1;
            offset_v                = nominal_offset_v + offset_sigma_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
            dut.comparator_offset_v = comparator_sigma_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
            dut.dac_step0_v         = nominal_step_v[0] * (1.0 + unit_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6);
            dut.dac_step1_v         = nominal_step_v[1] * (1.0 + unit_sigma / $sqrt(2.0) * $dist_normal(seed, 0, 1000000) / 1.0e6);
            dut.dac_step2_v         = nominal_step_v[2] * (1.0 + unit_sigma / $sqrt(4.0) * $dist_normal(seed, 0, 1000000) / 1.0e6);
            dut.dac_step3_v         = nominal_step_v[3] * (1.0 + unit_sigma / $sqrt(8.0) * $dist_normal(seed, 0, 1000000) / 1.0e6);
            dut.dac_step4_v         = nominal_step_v[4] * (1.0 + unit_sigma / $sqrt(16.0) * $dist_normal(seed, 0, 1000000) / 1.0e6);
            dut.dac_half_v          = nominal_half_v * (1.0 + unit_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6);
            dut.offset_v            = offset_v;

            // WAKE-UP
            // pd falls at a drawn point of the clock period, as it does from an unrelated system clock.
            #(100.0 + 50.0 * $dist_uniform(seed, 0, 999) / 1000.0);
            pd = 1'b0;
            pd_fall_s = $realtime * 1e-9;
            timed_out = 1'b0;
            fork : wait_ready
                @(posedge ready);
                #5000 timed_out = 1'b1;
            join_any
            disable wait_ready;
            ready_s = timed_out ? -1.0 : $realtime * 1e-9 - pd_fall_s;

            // The reading is the DC part of the output, without the noise of the model.
            #(settle_s * 1e9);
            after_v = dut.offset_if;
            $fdisplay(table_file, "%0d %.6e %.6e %.6e %0d %.4f", draw, offset_v, dut.comparator_offset_v, after_v,
                      trim, ready_s * 1e6);
        end

        $fclose(table_file);
        $finish;
    end

endmodule

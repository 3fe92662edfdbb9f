// Model calibration bench
`timescale 1ns / 1ps

module model_tb;

    localparam real HALF_PERIOD_NS = 0.5e9 / 249.7e6;
    localparam real TONE_HZ = 28.0e9;
    localparam real TONE_DBM = -35.0;
    localparam real SWEEP_FIRST_DBM = -45.0;
    localparam real SWEEP_STEP_DB = 0.01;
    localparam int SWEEP_STEPS = 6000;
    localparam int TIMEOUT_CYCLES = 200;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic band = 1'b1;
    real freq_hz = TONE_HZ;
    real pin_dbm = TONE_DBM;
    logic [2:0] code;
    logic ring_on;
    logic reset_x;
    logic sample;
    logic swap;
    logic strobe;
    logic check;
    logic better;
    logic done;
    logic cal_fail;
    real gain_db;
    real pout_dbm;
    real det_v;

    real small_signal_db;
    real last_gain_db;
    real last_pin_dbm;
    real ip1db_dbm;
    int cycles;
    bit found;

    lna_model dut (.*);

    always #(HALF_PERIOD_NS) clk = !clk;

    initial begin
        // Calibrate the upper band with the tone on from the start, rst_n 3 ns in
        $display("model_tb: calibrating band %0d at %.4g GHz and %.4g dBm", band, TONE_HZ / 1e9, TONE_DBM);
        #3 rst_n = 1'b1;
        cycles = 0;
        while (!done && !cal_fail && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (cal_fail) $fatal(1, "model_tb: the search found no tone after %0d cycles (cal_fail)", cycles);
        if (!done) $fatal(1, "model_tb: done did not rise within %0d cycles", TIMEOUT_CYCLES);
        #1;
        if ($isunknown(code)) $fatal(1, "model_tb: the calibrated code is unknown");
        if (gain_db != gain_db) $fatal(1, "model_tb: the calibrated gain is not a number");
        $display("model_code = %0d", code);
        $display("model_gain_db = %.6f", gain_db);
        $display("model_cycles = %0d", cycles);

        // Sweep the input power of the calibrated state up to 1 dB of compression
        pin_dbm = SWEEP_FIRST_DBM;
        #1;
        small_signal_db = gain_db;
        found = 0;
        for (int step = 1; step <= SWEEP_STEPS && !found; step++) begin
            last_gain_db = gain_db;
            last_pin_dbm = pin_dbm;
            pin_dbm = SWEEP_FIRST_DBM + SWEEP_STEP_DB * step;
            #1;
            if (small_signal_db - gain_db >= 1.0) begin
                found = 1;
                ip1db_dbm = last_pin_dbm + (pin_dbm - last_pin_dbm) * (1.0 - (small_signal_db - last_gain_db))
                    / (last_gain_db - gain_db);
            end
        end
        if (!found) $fatal(1, "model_tb: no 1 dB compression up to %.4g dBm", pin_dbm);
        $display("model_small_signal_db = %.6f", small_signal_db);
        $display("model_ip1db_dbm = %.4f", ip1db_dbm);
        $finish;
    end

endmodule

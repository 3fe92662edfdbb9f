// Model record of gain against power and frequency
`timescale 1ns / 1ps

module model_record_tb;

    localparam real HALF_PERIOD_NS = 0.5e9 / 249.7e6;
    localparam real TONE_HZ = 28.0e9;
    localparam real TONE_DBM = -35.0;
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

    string folder;
    string corner;
    int file;
    int cycles;
    real small_signal_db;

    lna_model dut (.*);

    always #(HALF_PERIOD_NS) clk = !clk;

    initial begin
        if (!$value$plusargs("folder=%s", folder)) folder = "build/model";
        if (!$value$plusargs("corner=%s", corner)) $fatal(1, "model_record_tb: give +corner=NAME");

        // Calibrate the upper band as the model bench does
        #3 rst_n = 1'b1;
        cycles = 0;
        while (!done && !cal_fail && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (cal_fail) $fatal(1, "model_record_tb: the search found no tone after %0d cycles (cal_fail)", cycles);
        if (!done) $fatal(1, "model_record_tb: done did not rise within %0d cycles", TIMEOUT_CYCLES);
        #1;
        $display("model_record_tb: band 1 calibrated to code %0d, %.4f dB at %.4g GHz", code, gain_db, TONE_HZ / 1e9);

        // Record gain against input power, -45 dBm to 5 dB of compression
        file = $fopen({folder, "/power_", corner, ".csv"}, "w");
        if (file == 0) $fatal(1, "model_record_tb: cannot write in %s", folder);
        $fdisplay(file, "pin_dbm,gain_db,pout_dbm,code");
        pin_dbm = -45.0;
        #1;
        small_signal_db = gain_db;
        while (small_signal_db - gain_db < 5.0 && pin_dbm < 20.0) begin
            $fdisplay(file, "%.2f,%.6f,%.6f,%0d", pin_dbm, gain_db, pout_dbm, code);
            pin_dbm = pin_dbm + 0.25;
            #1;
        end
        $fdisplay(file, "%.2f,%.6f,%.6f,%0d", pin_dbm, gain_db, pout_dbm, code);
        $fclose(file);

        // Record the small-signal gain of every band state, 22 to 32 GHz
        file = $fopen({folder, "/frequency_", corner, ".csv"}, "w");
        if (file == 0) $fatal(1, "model_record_tb: cannot write in %s", folder);
        $fdisplay(file, "freq_ghz,band,code,gain_db");
        for (int state_band = 0; state_band < 2; state_band++)
            for (int state_code = 0; state_code < 8; state_code++)
                for (int step = 0; step <= 200; step++)
                    $fdisplay(file, "%.2f,%0d,%0d,%.6f", 22.0 + 0.05 * step, state_band, state_code,
                              dut.rf.small_signal_db(state_band, state_code, (22.0 + 0.05 * step) * 1e9));
        $fclose(file);
        $finish;
    end

endmodule

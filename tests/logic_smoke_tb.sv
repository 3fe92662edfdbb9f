// Search smoke test
`timescale 1ns / 1ps

module logic_smoke_tb;

    logic clk = 0;
    logic rst_n = 0;
    logic band = 1;
    logic better;
    logic [2:0] code;
    logic ring_on, reset_x, sample, swap, strobe, done;

    int failures = 0;
    int passes = 0;
    int strobes = 0;
    real held;
    real level;
    logic force_unknown = 0;

    cal_search dut (.*);

    always #2.0024 clk = !clk;

    // Detector level of each code: a peak at code 3 in band 1 and code 5 in band 0
    function automatic real gain_of(input logic which_band, input logic [2:0] trial);
        int peak;
        peak = which_band ? 3 : 5;
        return 10.0 - 0.5 * (trial - peak) * (trial - peak);
    endfunction

    // Model the compare path: x below hold means a larger signal
    always_ff @(posedge clk) begin
        if (reset_x) held <= gain_of(ring_on, code);
        else if (sample) held <= gain_of(ring_on, code);
    end

    always_comb begin
        level = gain_of(ring_on, code);
        if (force_unknown) better = 1'bx;
        else if (!strobe) better = 1'b0;
        else better = (level > held + 0.01);
    end

    always @(posedge strobe) strobes++;

    task automatic check(input string name, input logic ok);
        if (ok) begin
            $display("pass: %s", name);
            passes++;
        end else begin
            $display("FAIL: %s (code %0d, done %0d)", name, code, done);
            failures++;
        end
    endtask

    task automatic wait_done(output int cycles);
        cycles = 0;
        while (!done && cycles < 200) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    int cycles;
    int strobes_before;

    initial begin
        $display("running the search smoke test");

        // Calibrate the upper band from reset
        band = 1;
        #20 rst_n = 1;
        wait_done(cycles);
        check("upper band ends at its peak code 3", done && code == 3);
        check("upper band search within 100 cycles", cycles <= 100);

        // Calibrate the lower band
        band = 0;
        #1;
        check("uncalibrated lower band is not done", !done);
        wait_done(cycles);
        check("lower band ends at its peak code 5", done && code == 5);

        // Return to the upper band with no strobe
        strobes_before = strobes;
        band = 1;
        #1;
        check("stored upper code applies at once", done && code == 3);
        repeat (20) @(posedge clk);
        check("no strobe after a return", strobes == strobes_before);

        // Change band in the middle of a search
        rst_n = 0;
        #10 rst_n = 1;
        band = 0;
        wait_done(cycles);
        check("lower band calibrated again", done && code == 5);
        band = 1;
        repeat (40) @(posedge clk);
        band = 0;
        #1;
        check("return mid-search applies the stored lower code", done && code == 5);
        repeat (10) @(posedge clk);
        band = 1;
        #1;
        check("aborted upper search left no flag", !done);
        wait_done(cycles);
        check("new upper search restarts and finds code 3", done && code == 3 && cycles >= 45);

        // Read an unknown decision as not better
        rst_n = 0;
        force_unknown = 1;
        #10 rst_n = 1;
        wait_done(cycles);
        check("unknown decisions keep code 0", done && code == 0);

        $display("%0d passed, %0d failed", passes, failures);
        $finish;
    end

endmodule

// Search smoke test
`timescale 1ns / 1ps

module logic_smoke_tb;

    logic clk = 0;
    logic rst_n = 0;
    logic band = 1;
    logic better;
    logic [2:0] code;
    logic ring_on, reset_x, sample, swap, strobe, check, done, cal_fail;

    int failures = 0;
    int passes = 0;
    int strobes = 0;
    real held;
    real level;
    logic force_unknown = 0;
    logic tone = 1;

    cal_search dut (.*);

    always #2.0024 clk = !clk;

    // Detector level of each code: a peak at code 3 in band 1 and code 5 in band 0, flat without the tone
    // Take the distance as a signed integer, since trial is unsigned
    function automatic real gain_of(input logic which_band, input logic [2:0] trial);
        int distance;
        if (!tone) return 0.0;
        distance = int'(trial) - (which_band ? 3 : 5);
        return 10.0 - 0.5 * distance * distance;
    endfunction

    // Model the compare path: x below hold means a larger signal, and check lowers x by a step of 1
    always_ff @(posedge clk) begin
        if (reset_x) held <= gain_of(ring_on, code);
        else if (sample) held <= gain_of(ring_on, code);
    end

    always_comb begin
        level = gain_of(ring_on, code);
        if (force_unknown) better = 1'bx;
        else if (!strobe) better = 1'b0;
        else better = (level + (check ? 1.0 : 0.0) > held + 0.01);
    end

    always @(posedge strobe) strobes++;

    task automatic verify(input string name, input logic ok);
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

    // Compare-path lines after each rising and each falling edge of the first search, as
    // {reset_x, strobe, swap, sample, check}
    logic [4:0] lines [1:60];
    logic [4:0] lines_fall [1:60];
    bit recording = 0;

    initial begin
        @(posedge rst_n);
        recording = 1;
        for (int cycle = 1; cycle <= 60; cycle++) begin
            @(posedge clk);
            #0.1 lines[cycle] = {reset_x, strobe, swap, sample, check};
            @(negedge clk);
            #0.1 lines_fall[cycle] = {reset_x, strobe, swap, sample, check};
        end
        recording = 0;
    end

    // Lines expected with the peak at code 3: codes 1 to 3 taken, code 7 short
    // Two cycles arm the search and two hold reset, each code takes six cycles from cycle 5 and the check of
    // code 7 five from cycle 47, and done rises at cycle 52.
    function automatic logic [4:0] expected_lines(input int cycle);
        int slot;
        int trial;
        if (cycle <= 4) return 5'b10000;
        if (cycle >= 52) return 5'b00000;
        if (cycle >= 47) begin
            slot = cycle - 47;
            return {1'b0, slot == 2 || slot == 4, slot == 3 || slot == 4, 1'b0, slot != 0};
        end
        slot = (cycle - 5) % 6;
        trial = (cycle - 5) / 6 + 1;
        return {1'b0, slot == 2 || slot == 4, slot == 3 || slot == 4, slot == 5 && trial <= 3, 1'b0};
    endfunction

    // Lines expected in the middle of each cycle: strobe and check change at falling edges, so strobe is high
    // from the middle of the cycle before each strobe cycle, and check from the middle of each check's first
    // cycle to the middle of its last. The other lines hold what the rising edge set.
    function automatic logic [4:0] expected_lines_fall(input int cycle);
        int slot;
        logic [4:0] rising;
        rising = expected_lines(cycle);
        if (cycle <= 4 || cycle >= 52) return rising;
        if (cycle >= 47) begin
            slot = cycle - 47;
            return {rising[4], slot == 1 || slot == 3, rising[2:1], slot != 4};
        end
        slot = (cycle - 5) % 6;
        return {rising[4], slot == 1 || slot == 3, rising[2:1], 1'b0};
    endfunction

    function automatic int first_wrong_cycle();
        for (int cycle = 1; cycle <= 60; cycle++)
            if (lines[cycle] !== expected_lines(cycle)) return cycle;
        return 0;
    endfunction

    function automatic int first_wrong_fall();
        for (int cycle = 1; cycle <= 60; cycle++)
            if (lines_fall[cycle] !== expected_lines_fall(cycle)) return cycle;
        return 0;
    endfunction

    int cycles;
    int strobes_before;
    int wrong;

    initial begin
        $display("running the search smoke test");

        // Calibrate the upper band from reset
        band = 1;
        #20 rst_n = 1;
        wait_done(cycles);
        verify("upper band ends at its peak code 3", done && code == 3);
        verify("upper band search within 100 cycles", cycles <= 100);
        wait (!recording);
        wrong = first_wrong_cycle();
        verify("compare-path lines follow the slot timing", wrong == 0);
        if (wrong != 0)
            $display("    cycle %0d: reset_x, strobe, swap, sample, check read %b, expected %b", wrong, lines[wrong],
                expected_lines(wrong));
        wrong = first_wrong_fall();
        verify("strobe and check follow the falling edges", wrong == 0);
        if (wrong != 0)
            $display("    middle of cycle %0d: reset_x, strobe, swap, sample, check read %b, expected %b", wrong,
                lines_fall[wrong], expected_lines_fall(wrong));

        // Calibrate the lower band
        band = 0;
        #1;
        verify("uncalibrated lower band is not done", !done);
        wait_done(cycles);
        verify("lower band ends at its peak code 5", done && code == 5);

        // Return to the upper band with no strobe
        strobes_before = strobes;
        band = 1;
        #1;
        verify("stored upper code applies at once", done && code == 3);
        repeat (20) @(posedge clk);
        verify("no strobe after a return", strobes == strobes_before);

        // Change band in the middle of a search
        rst_n = 0;
        #10 rst_n = 1;
        band = 0;
        wait_done(cycles);
        verify("lower band calibrated again", done && code == 5);
        band = 1;
        repeat (40) @(posedge clk);
        band = 0;
        #1;
        verify("return mid-search applies the stored lower code", done && code == 5);
        repeat (10) @(posedge clk);
        band = 1;
        #1;
        verify("aborted upper search left no flag", !done);
        wait_done(cycles);
        verify("new upper search restarts and finds code 3", done && code == 3 && cycles >= 45);

        // Read an unknown decision as not better
        rst_n = 0;
        force_unknown = 1;
        #10 rst_n = 1;
        wait_done(cycles);
        verify("unknown decisions keep code 0", done && code == 0);

        // Fail a band without its tone
        rst_n = 0;
        force_unknown = 0;
        tone = 0;
        #10 rst_n = 1;
        repeat (70) @(posedge clk);
        #0.1;
        verify("a band without its tone fails with code 0", cal_fail && !done && code == 0 && reset_x && !strobe);

        $display("%0d passed, %0d failed", passes, failures);
        $finish;
    end

endmodule

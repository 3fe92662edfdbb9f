// Search reset test
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real HALF_PERIOD_NS = 2.0024;
    localparam int RESET_CYCLES = 2;
    localparam int OUTPUT_COUNT = 9;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic band = 1'bx;
    logic better = 1'bx;
    logic [2:0] code;
    logic ring_on, reset_x, sample, swap, strobe, check, done, cal_fail;

    int unknown_outputs = 0;

    cal_search dut (.*);

    always #(HALF_PERIOD_NS) clk = !clk;

    function automatic int count_unknown();
        return $isunknown(code) + $isunknown(ring_on) + $isunknown(reset_x) + $isunknown(sample)
            + $isunknown(swap) + $isunknown(strobe) + $isunknown(check) + $isunknown(done) + $isunknown(cal_fail);
    endfunction

    function automatic string unknown_names();
        string names = "";
        if ($isunknown(code)) names = {names, " code"};
        if ($isunknown(ring_on)) names = {names, " ring_on"};
        if ($isunknown(reset_x)) names = {names, " reset_x"};
        if ($isunknown(sample)) names = {names, " sample"};
        if ($isunknown(swap)) names = {names, " swap"};
        if ($isunknown(strobe)) names = {names, " strobe"};
        if ($isunknown(check)) names = {names, " check"};
        if ($isunknown(done)) names = {names, " done"};
        if ($isunknown(cal_fail)) names = {names, " cal_fail"};
        return names;
    endfunction

    // Power up unknown, then hold rst_n low for the reset cycles
    // band and better stay unknown through reset, and band is set just before the count, with no clock
    // edge, because ring_on, code and done follow the pin at once by design.
    task automatic reset_with_band(input logic which_band);
        int unknown;
        rst_n = 1'bx;
        band = 1'bx;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        #0.1;
        band = which_band;
        #0.1;
        unknown = count_unknown();
        unknown_outputs += unknown;
        if (unknown == 0) $display("pass: band %0d, every output known after reset", which_band);
        else $display("FAIL: band %0d, %0d of %0d outputs unknown after reset:%s", which_band, unknown,
            OUTPUT_COUNT, unknown_names());
    endtask

    initial begin
        reset_with_band(1'b0);
        reset_with_band(1'b1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

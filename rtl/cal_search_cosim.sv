// Search wrapper for d_cosim
`timescale 1ns / 1ps

// d_cosim maps the first node of each XSPICE list to the vector's top bit
module cal_search_cosim (
    input  logic [3:0] pins_in,
    output logic [18:0] pins_out
);

    logic clk;
    logic rst_n;
    logic band;
    logic better;
    logic [2:0] code;
    logic ring_on;
    logic reset_x;
    logic sample;
    logic swap;
    logic strobe;
    logic check;
    logic done;
    logic cal_fail;

    assign {clk, rst_n, band, better} = pins_in;
    // The drivers take each line in the inverse polarity, and the switch pairs in both
    assign pins_out = {code, ring_on, reset_x, sample, swap, strobe, check, done, cal_fail,
                       ~code, ~ring_on, ~reset_x, ~sample, ~swap, ~strobe};

    cal_search search (
        .clk(clk),
        .rst_n(rst_n),
        .band(band),
        .better(better),
        .code(code),
        .ring_on(ring_on),
        .reset_x(reset_x),
        .sample(sample),
        .swap(swap),
        .strobe(strobe),
        .check(check),
        .done(done),
        .cal_fail(cal_fail)
    );

endmodule

// Coarse-band LNA real-number model
`timescale 1ns / 1ps

// RF path
// Each band state is one resonance, G(f) = Gpk / sqrt(1 + Q^2 (f/f0 - f0/f)^2), and compression is a
// smooth (Rapp) saturation of the output power set by the input P1dB.
module lna_rf (
    input  logic       loaded,
    input  logic       band,
    input  logic [2:0] code,
    input  real        freq_hz,
    input  real        pin_dbm,
    output real        gain_db,
    output real        pout_dbm
);

    real f0_hz [0:1][0:7];
    real q [0:1][0:7];
    real peak_db [0:1][0:7];
    real ip1db_dbm;
    real smoothness;

    function automatic real small_signal_db(input logic which_band, input logic [2:0] which_code, input real freq);
        real detune;
        detune = freq / f0_hz[which_band][which_code] - f0_hz[which_band][which_code] / freq;
        return peak_db[which_band][which_code] - 10.0 * $log10(1.0 + q[which_band][which_code] ** 2 * detune ** 2);
    endfunction

    // Gain drop at an input power, -1 dB at ip1db_dbm whatever the smoothness
    function automatic real compression_db(input real input_dbm);
        real knee;
        real ratio;
        knee = (10.0 ** (0.1 * smoothness) - 1.0) ** (1.0 / smoothness);
        ratio = knee * 10.0 ** ((input_dbm - ip1db_dbm) / 10.0);
        return -10.0 / smoothness * $log10(1.0 + ratio ** smoothness);
    endfunction

    always @(loaded, band, code, freq_hz, pin_dbm) begin
        if (loaded) begin
            gain_db = small_signal_db(band, code, freq_hz) + compression_db(pin_dbm);
            pout_dbm = pin_dbm + gain_db;
        end
    end

endmodule

// Detector
// The level falls from its quiet value as the output power rises, square-law at small power and
// saturating at large, and settles through the filter's time constant.
module lna_detector (
    input  logic loaded,
    input  real  pout_dbm,
    output real det_v
);

    real quiet_v;
    real square_v_per_mw;
    real saturation_v;
    real tau_ns;
    real step_ns = 0.05;
    real target_v;
    real power_mw;
    logic settled = 1'b0;

    always @(loaded, pout_dbm) begin
        if (loaded) begin
            power_mw = 10.0 ** (pout_dbm / 10.0);
            target_v = quiet_v - saturation_v * tanh(square_v_per_mw * power_mw / saturation_v);
        end
    end

    function automatic real tanh(input real value);
        return (1.0 - $exp(-2.0 * value)) / (1.0 + $exp(-2.0 * value));
    endfunction

    // Filter the level in fixed steps
    // An unknown code gives a level that is not a number, and the filter starts again from the next
    // known level rather than keep it.
    always begin
        #(step_ns);
        wait (loaded);
        if (!settled || target_v != target_v) det_v = target_v;
        else det_v = det_v + (target_v - det_v) * (1.0 - $exp(-step_ns / tau_ns));
        settled = (target_v == target_v);
    end

endmodule

// Compare path
// x follows det through the coupling capacitor from the level that reset left, hold tracks x while
// sample is high, and each strobe decides whether x lies below hold (a larger signal). The inputs are
// exchanged with swap, so offset_v adds to the first decision of a code and subtracts from the second.
// check lowers x by check_step_v for the tone check.
module lna_compare (
    input  logic reset_x,
    input  logic sample,
    input  logic swap,
    input  logic strobe,
    input  logic check,
    input  real  det_v,
    output logic better
);

    real vref_v;
    real offset_v;
    real unresolved_v;
    real decision_ns;
    real check_step_v;
    real reset_det_v;
    real x_v;
    real hold_v;
    real input_v;

    always @* begin
        if (reset_x) x_v = vref_v;
        else if (check) x_v = vref_v + det_v - reset_det_v - check_step_v;
        else x_v = vref_v + det_v - reset_det_v;
    end

    always @(reset_x, sample, det_v, x_v) begin
        if (reset_x) begin
            reset_det_v = det_v;
            hold_v = vref_v;
        end else if (sample) begin
            hold_v = x_v;
        end
    end

    // Resolve each strobe after the decision time; the latch precharges while strobe is low
    always @(posedge strobe) begin
        #(decision_ns);
        if (strobe) begin
            input_v = swap ? (hold_v - x_v - offset_v) : (hold_v - x_v + offset_v);
            if (input_v > unresolved_v) better = 1'b1;
            else if (input_v < -unresolved_v) better = 1'b0;
            else better = 1'bx;
        end
    end

    always @(negedge strobe) better = 1'b0;

    initial better = 1'b0;

endmodule

// Whole IP: RF path, detector and compare path around the search
module lna_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       band,
    input  real        freq_hz,
    input  real        pin_dbm,
    output logic [2:0] code,
    output logic       ring_on,
    output logic       reset_x,
    output logic       sample,
    output logic       swap,
    output logic       strobe,
    output logic       check,
    output logic       better,
    output logic       done,
    output logic       cal_fail,
    output real        gain_db,
    output real        pout_dbm,
    output real        det_v
);

    logic loaded = 1'b0;

    lna_rf rf (
        .loaded(loaded),
        .band(ring_on),
        .code(code),
        .freq_hz(freq_hz),
        .pin_dbm(pin_dbm),
        .gain_db(gain_db),
        .pout_dbm(pout_dbm)
    );

    lna_detector detector (
        .loaded(loaded),
        .pout_dbm(pout_dbm),
        .det_v(det_v)
    );

    lna_compare compare (
        .reset_x(reset_x),
        .sample(sample),
        .swap(swap),
        .strobe(strobe),
        .check(check),
        .det_v(det_v),
        .better(better)
    );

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

    // Load the fitted parameters, written by the model bench or taken from a test case
    initial begin
`include "lna_parameters.svh"
        loaded = 1'b1;
    end

endmodule

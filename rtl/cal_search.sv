// Band calibration search
`timescale 1ns / 1ps

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       band,
    input  logic       better,
    output logic [2:0] code,
    output logic       ring_on,
    output logic       reset_x,
    output logic       sample,
    output logic       swap,
    output logic       strobe,
    output logic       done
);

    localparam int RESET_CYCLES = 2;
    localparam int CODE_CYCLES = 6;
    localparam int APPLY_CYCLES = 1;

    // Cycle slots within one code
    localparam int STROBE_FIRST = 2;
    localparam int EXCHANGE = 3;
    localparam int STROBE_SECOND = 4;
    localparam int SAMPLE_FIRST = 5;

    typedef enum logic [1:0] {
        IDLE,
        RESET_HOLD,
        STEP,
        APPLY
    } state_t;

    state_t state;
    logic [1:0] band_meta;
    logic band_sync;
    logic [1:0] armed;
    logic search_band;
    logic [2:0] trial;
    logic [2:0] best;
    logic [3:0] slot;
    logic first_vote;
    logic take;
    logic [2:0] stored [2];
    logic calibrated [2];
    logic searching;
    logic searching_pin_band;

    // Synchronise the band pin
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_meta <= 2'b00;
            armed <= 2'b00;
        end else begin
            band_meta <= {band_meta[0], band};
            armed <= {armed[0], 1'b1};
        end
    end

    assign band_sync = band_meta[1];
    assign searching = (state != IDLE);

    // Search sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            search_band <= 1'b0;
            trial <= 3'd0;
            best <= 3'd0;
            slot <= 4'd0;
            first_vote <= 1'b0;
            take <= 1'b0;
            stored[0] <= 3'd0;
            stored[1] <= 3'd0;
            calibrated[0] <= 1'b0;
            calibrated[1] <= 1'b0;
        end else if (searching && band_sync != search_band) begin
            // Drop a search whose band changed: nothing is stored
            state <= IDLE;
            take <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (armed[1] && !calibrated[band_sync]) begin
                        state <= RESET_HOLD;
                        search_band <= band_sync;
                        trial <= 3'd0;
                        best <= 3'd0;
                        slot <= 4'd0;
                    end
                end

                RESET_HOLD: begin
                    if (slot == RESET_CYCLES - 1) begin
                        state <= STEP;
                        trial <= 3'd1;
                        slot <= 4'd0;
                    end else begin
                        slot <= slot + 4'd1;
                    end
                end

                STEP: begin
                    // Read an unknown or unresolved decision as not better
                    if (slot == STROBE_FIRST) begin
                        if (better) first_vote <= 1'b1;
                        else first_vote <= 1'b0;
                    end
                    if (slot == STROBE_SECOND) begin
                        if (better && first_vote) begin
                            take <= 1'b1;
                            best <= trial;
                        end else begin
                            take <= 1'b0;
                        end
                    end

                    if (slot == CODE_CYCLES - 1) begin
                        slot <= 4'd0;
                        take <= 1'b0;
                        if (trial == 3'd7) state <= APPLY;
                        else trial <= trial + 3'd1;
                    end else begin
                        slot <= slot + 4'd1;
                    end
                end

                APPLY: begin
                    trial <= best;
                    if (slot == APPLY_CYCLES - 1) begin
                        state <= IDLE;
                        stored[search_band] <= best;
                        calibrated[search_band] <= 1'b1;
                        slot <= 4'd0;
                    end else begin
                        slot <= slot + 4'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Apply a stored code as soon as the pin selects a calibrated band
    assign searching_pin_band = searching && (band == search_band);
    assign ring_on = band;
    assign code = searching_pin_band ? trial : (calibrated[band] ? stored[band] : 3'd0);
    assign done = !searching_pin_band && calibrated[band];

    // Drive the compare path only while searching
    // x and hold also sit at vref while the band on the pin waits for its search, so a search starts at vref.
    assign reset_x = (state == RESET_HOLD) || (state == IDLE && !calibrated[band_sync]);
    assign strobe = (state == STEP) && (slot == STROBE_FIRST || slot == STROBE_SECOND);
    assign swap = (state == STEP) && (slot == EXCHANGE || slot == STROBE_SECOND);
    assign sample = (state == STEP) && take && (slot >= SAMPLE_FIRST);

endmodule

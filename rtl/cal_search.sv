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
    output logic       check,
    output logic       done,
    output logic       cal_fail
);

    localparam int RESET_CYCLES = 2;
    localparam int CODE_CYCLES = 6;
    localparam int CHECK_CYCLES = 5;

    // Cycle slots within a code or a check
    localparam int STROBE_FIRST = 2;
    localparam int EXCHANGE = 3;
    localparam int STROBE_SECOND = 4;

    typedef enum logic [1:0] {
        IDLE,
        RESET_HOLD,
        STEP,
        TONE_CHECK
    } state_t;

    state_t state, state_next;
    logic [1:0] band_meta;
    logic band_sync;
    logic [1:0] armed;
    logic released;
    logic search_band, search_band_next;
    logic [2:0] trial, trial_next;
    logic [2:0] best, best_next;
    logic [2:0] slot, slot_next;
    logic decision;
    logic first_vote, first_vote_next;
    logic take;
    logic [1:0][2:0] stored, stored_next;
    logic [1:0] calibrated, calibrated_next;
    logic [1:0] failed, failed_next;
    logic searching;
    logic comparing;
    logic searching_pin_band;
    logic comparing_next;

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
    assign released = armed[1];
    assign searching = (state != IDLE);

    // Capture the decision at every falling edge
    // The sequencer reads only the captures at F2 and F4, the falling edges that end each strobe. strobe rises
    // at the falling edge before, so the comparator has a whole period less strobe's clock-to-output. No enable
    // is decoded, to leave the comparator the most time before the capture. An unknown or unresolved better is
    // stored as not better.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) decision <= 1'b0;
        else if (better) decision <= 1'b1;
        else decision <= 1'b0;
    end

    // Next state
    // The votes are read only here, at rising edges, half a cycle after their capture, so best loads all
    // its bits from one registered bit.
    always_comb begin
        state_next = state;
        search_band_next = search_band;
        trial_next = trial;
        best_next = best;
        slot_next = slot;
        first_vote_next = first_vote;
        stored_next = stored;
        calibrated_next = calibrated;
        failed_next = failed;
        take = 1'b0;

        if (searching && band_sync != search_band) begin
            // Drop a search whose band changed: nothing is stored or marked
            state_next = IDLE;
        end else begin
            case (state)
                IDLE: begin
                    if (released && !calibrated[band_sync] && !failed[band_sync]) begin
                        state_next = RESET_HOLD;
                        search_band_next = band_sync;
                        trial_next = 3'd0;
                        best_next = 3'd0;
                        slot_next = 3'd0;
                    end
                end

                RESET_HOLD: begin
                    if (slot == RESET_CYCLES - 1) begin
                        state_next = STEP;
                        trial_next = 3'd1;
                        slot_next = 3'd0;
                    end else begin
                        slot_next = slot + 3'd1;
                    end
                end

                STEP: begin
                    if (slot == STROBE_FIRST) first_vote_next = decision;
                    if (slot == STROBE_SECOND && first_vote && decision) begin
                        take = 1'b1;
                        best_next = trial;
                    end

                    if (slot == CODE_CYCLES - 1) begin
                        slot_next = 3'd0;
                        if (trial == 3'd7) state_next = TONE_CHECK;
                        else trial_next = trial + 3'd1;
                    end else begin
                        slot_next = slot + 3'd1;
                    end
                end

                // Check code 7, then code 0 unless code 7 already fell short of the best by the threshold
                TONE_CHECK: begin
                    if (slot == STROBE_FIRST) first_vote_next = decision;

                    if (slot == CHECK_CYCLES - 1) begin
                        slot_next = 3'd0;
                        if (!(first_vote && decision)) begin
                            state_next = IDLE;
                            stored_next[search_band] = best;
                            calibrated_next[search_band] = 1'b1;
                        end else if (trial == 3'd7) begin
                            trial_next = 3'd0;
                        end else begin
                            state_next = IDLE;
                            failed_next[search_band] = 1'b1;
                        end
                    end else begin
                        slot_next = slot + 3'd1;
                    end
                end

                default: state_next = IDLE;
            endcase
        end
    end

    // Search sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            search_band <= 1'b0;
            trial <= 3'd0;
            best <= 3'd0;
            slot <= 3'd0;
            first_vote <= 1'b0;
            stored <= '0;
            calibrated <= 2'b00;
            failed <= 2'b00;
        end else begin
            state <= state_next;
            search_band <= search_band_next;
            trial <= trial_next;
            best <= best_next;
            slot <= slot_next;
            first_vote <= first_vote_next;
            stored <= stored_next;
            calibrated <= calibrated_next;
            failed <= failed_next;
        end
    end

    // Drive the compare path from flops
    // Each line is decoded from the state and registered, so no decode glitch reaches the StrongARM's clock,
    // the exchange or the hold switch. swap, sample and reset_x change at rising edges. strobe and check
    // change at falling edges, decoded from the state that the rising edge before has set: strobe is high
    // from the falling edge in the cycle before each strobe slot to the falling edge that captures its
    // decision. The check step rises half a cycle into each check, after code 7's sample has fallen, so it
    // never reaches hold, and a whole cycle before the check's first strobe. It falls with the check's second
    // strobe, at the capture of its last decision, so no line moves after done or cal_fail. reset_x
    // resets high, and the kit has no flop with an asynchronous set outside its scan flop, so the flow builds
    // it from a reset flop and an inverter.
    assign comparing = (state == STEP || state == TONE_CHECK);
    assign comparing_next = (state_next == STEP || state_next == TONE_CHECK);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            strobe <= 1'b0;
            check <= 1'b0;
        end else begin
            strobe <= comparing && (slot == STROBE_FIRST - 1 || slot == STROBE_SECOND - 1);
            check <= (state == TONE_CHECK) && (slot != CHECK_CYCLES - 1);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            swap <= 1'b0;
            sample <= 1'b0;
            reset_x <= 1'b1;
        end else begin
            swap <= comparing_next && (slot_next == EXCHANGE || slot_next == STROBE_SECOND);
            sample <= take;
            // x and hold also sit at vref while the band on the pin waits for its search or has failed.
            // band_meta[0] is the next band_sync.
            reset_x <= (state_next == RESET_HOLD) || (state_next == IDLE && !calibrated_next[band_meta[0]]);
        end
    end

    // Apply a stored code as soon as the pin selects a calibrated band
    assign searching_pin_band = searching && (band == search_band);
    assign ring_on = band;
    assign code = searching_pin_band ? trial : (calibrated[band] ? stored[band] : 3'd0);
    assign done = !searching_pin_band && calibrated[band];
    assign cal_fail = !searching_pin_band && failed[band];

endmodule

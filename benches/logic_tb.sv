// Search bench around the model
`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF_PERIOD_NS = 2.0024;
    localparam int DONE_CYCLES = 100;
    localparam real TONE_DBM = -35.0;
    localparam real TONE_OFF_DBM = -200.0;
    localparam real SPACING_HZ = 0.6e9;
    localparam real BUDGET_OFFSET_V = 18.0e-3;
    localparam real NO_TONE_OFFSET_V = 8.0e-3;
    localparam real BEYOND_CHECK_OFFSET_V = 20.0e-3;
    localparam int QUIET_CYCLES = 100;

    // Allow for det still settling at a strobe
    localparam real SETTLE_V = 0.2e-3;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n = 1'b0;
    logic band = 1'b0;
    real freq_hz = 25.5e9;
    real pin_dbm = TONE_OFF_DBM;

    logic [2:0] code;
    logic ring_on, reset_x, sample, swap, strobe, check, better, done, cal_fail;
    real gain_db, pout_dbm, det_v;

    lna_model dut (.*);

    // Clock, which stops low when clock_on falls
    always #(HALF_PERIOD_NS) if (clock_on || clk) clk = !clk;

    // Results
    int passes = 0;
    int failures = 0;
    string misses[$];

    task automatic verify(input string name, input bit ok, input string reason);
        if (ok) begin
            $display("pass: %s", name);
            passes++;
        end else begin
            $display("FAIL: %s: %s", name, reason);
            failures++;
            misses.push_back(name);
        end
    endtask

    // Monitors
    int strobe_codes[$];
    int sample_count = 0;
    int edges = 0;
    bit watch_outputs = 1'b0;
    bit outputs_moved = 1'b0;
    bit watch_lines = 1'b0;
    int line_edges = 0;

    // Decision forced at a capture edge
    logic forced_better;

    // Unknown decisions: 0 none, 1 every strobe, 2 first strobe of a code, 3 second strobe
    int unknown_mode = 0;

    always @(posedge strobe) begin
        if (unknown_mode == 1 || (unknown_mode == 2 && strobe_codes.size() % 2 == 0)
                || (unknown_mode == 3 && strobe_codes.size() % 2 == 1))
            force dut.search.better = 1'bx;
        strobe_codes.push_back(code);
    end

    always @(negedge strobe) release dut.search.better;

    always @(posedge sample) sample_count++;
    always @(posedge clk) edges++;
    always @(code, done, cal_fail) if (watch_outputs) outputs_moved = 1'b1;
    always @(strobe, swap, sample, check) if (watch_lines) line_edges++;

    task automatic clear_monitors();
        strobe_codes.delete();
        sample_count = 0;
        edges = 0;
        line_edges = 0;
    endtask

    // Every code from 1 to 7 strobed twice in order, then code 7 twice, then code 0 twice when code 7 was near
    // ends is the number of bank ends checked, or 0 when either is allowed.
    function automatic bit full_sweep(input int ends);
        if (!(strobe_codes.size() == 16 && ends != 2) && !(strobe_codes.size() == 18 && ends != 1)) return 1'b0;
        for (int index = 0; index < strobe_codes.size(); index++)
            if (strobe_codes[index] != (index < 14 ? index / 2 + 1 : (index < 16 ? 7 : 0))) return 1'b0;
        return 1'b1;
    endfunction

    function automatic string sweep_text();
        string text = "";
        foreach (strobe_codes[index]) text = {text, $sformatf("%0d", strobe_codes[index])};
        if (text == "") return "none";
        return text;
    endfunction

    function automatic bit strobed(input int which_code);
        foreach (strobe_codes[index]) if (strobe_codes[index] == which_code) return 1'b1;
        return 1'b0;
    endfunction

    function automatic real tone_of(input int which_band);
        return which_band ? 28.0e9 : 25.5e9;
    endfunction

    // Parameters of the case file
    real default_f0_hz [0:1][0:7];
    real default_q [0:1][0:7];
    real default_peak_db [0:1][0:7];
    real default_offset_v;
    real default_unresolved_v;
    real default_check_step_v;

    task automatic save_defaults();
        for (int which_band = 0; which_band < 2; which_band++)
            for (int which_code = 0; which_code < 8; which_code++) begin
                default_f0_hz[which_band][which_code] = dut.rf.f0_hz[which_band][which_code];
                default_q[which_band][which_code] = dut.rf.q[which_band][which_code];
                default_peak_db[which_band][which_code] = dut.rf.peak_db[which_band][which_code];
            end
        default_offset_v = dut.compare.offset_v;
        default_unresolved_v = dut.compare.unresolved_v;
        default_check_step_v = dut.compare.check_step_v;
    endtask

    task automatic restore_defaults();
        for (int which_band = 0; which_band < 2; which_band++)
            for (int which_code = 0; which_code < 8; which_code++) begin
                dut.rf.f0_hz[which_band][which_code] = default_f0_hz[which_band][which_code];
                dut.rf.q[which_band][which_code] = default_q[which_band][which_code];
                dut.rf.peak_db[which_band][which_code] = default_peak_db[which_band][which_code];
            end
        dut.compare.offset_v = default_offset_v;
        dut.compare.unresolved_v = default_unresolved_v;
        dut.compare.check_step_v = default_check_step_v;
        unknown_mode = 0;
    endtask

    // Place one band's resonances so that the tone peaks at one code
    task automatic set_peak(input int which_band, input int peak);
        for (int which_code = 0; which_code < 8; which_code++)
            dut.rf.f0_hz[which_band][which_code] = tone_of(which_band) + (peak - which_code) * SPACING_HZ;
    endtask

    // Settled levels at the tone, from the model's own parameters
    function automatic real gain_of(input int which_band, input int which_code);
        return dut.rf.small_signal_db(which_band, which_code, tone_of(which_band)) + dut.rf.compression_db(TONE_DBM);
    endfunction

    function automatic real level_of_gain(input real gain);
        real power_mw;
        power_mw = 10.0 ** ((TONE_DBM + gain) / 10.0);
        return dut.detector.quiet_v
            - dut.detector.saturation_v * $tanh(dut.detector.square_v_per_mw * power_mw / dut.detector.saturation_v);
    endfunction

    function automatic real level_of(input int which_band, input int which_code);
        return level_of_gain(gain_of(which_band, which_code));
    endfunction

    // Gain below a level that raises det by rise_v
    function automatic real hidden_db(input real gain, input real rise_v);
        real drop_v;
        real power_mw;
        drop_v = dut.detector.quiet_v - level_of_gain(gain) - rise_v;
        if (drop_v <= 0.0) return 1.0e3;
        power_mw = dut.detector.saturation_v / dut.detector.square_v_per_mw * $atanh(drop_v / dut.detector.saturation_v);
        return TONE_DBM + gain - 10.0 * $log10(power_mw);
    endfunction

    function automatic int best_code(input int which_band);
        int best = 0;
        for (int which_code = 1; which_code < 8; which_code++)
            if (level_of(which_band, which_code) < level_of(which_band, best)) best = which_code;
        return best;
    endfunction

    // Bank ends that the tone check strobes with the tone on and hold at the chosen code's level
    // Code 7 is near when, lowered by the check step, it beats hold by more than |offset_v| + unresolved_v
    // in both votes, and then code 0 is checked too. Within SETTLE_V of that threshold either is allowed.
    function automatic int ends_of(input int which_band, input int chosen);
        real margin_v;
        margin_v = level_of(which_band, chosen) - level_of(which_band, 7) + dut.compare.check_step_v
            - (dut.compare.offset_v < 0.0 ? -dut.compare.offset_v : dut.compare.offset_v) - dut.compare.unresolved_v;
        if (margin_v > SETTLE_V) return 2;
        if (margin_v < -SETTLE_V) return 1;
        return 0;
    endfunction

    // Hold reset with the tone off, apply the tone, release
    // The RF path recomputes only when one of its inputs changes, so a case's parameters reach det when
    // the tone comes on.
    task automatic start(input logic which_band, input real level_dbm = TONE_DBM);
        pin_dbm = TONE_OFF_DBM;
        rst_n = 1'b0;
        band = which_band;
        repeat (3) @(posedge clk);
        freq_hz = tone_of(which_band);
        pin_dbm = level_dbm;
        @(negedge clk);
        rst_n = 1'b1;
        clear_monitors();
    endtask

    // Clock until done, at most DONE_CYCLES
    task automatic wait_done(output int cycles);
        cycles = 0;
        #0.1;
        while (done !== 1'b1 && cycles < DONE_CYCLES) begin
            @(posedge clk);
            #0.1;
            cycles++;
        end
    endtask

    // Clock until done or cal_fail, at most DONE_CYCLES
    task automatic wait_end(output int cycles);
        cycles = 0;
        #0.1;
        while (done !== 1'b1 && cal_fail !== 1'b1 && cycles < DONE_CYCLES) begin
            @(posedge clk);
            #0.1;
            cycles++;
        end
    endtask

    // Move the pin and the tone to a band
    task automatic select(input logic which_band);
        band = which_band;
        freq_hz = tone_of(which_band);
    endtask

    // Wait for the first strobe of a code in the running search, at most DONE_CYCLES
    task automatic wait_strobe_of(input int trial);
        int cycles = 0;
        while (!(strobe === 1'b1 && code === trial) && cycles < DONE_CYCLES) begin
            @(posedge clk);
            #0.5;
            cycles++;
        end
    endtask

    // Watch the compare-path lines and the outputs for a number of cycles
    task automatic watch(input int cycles);
        outputs_moved = 1'b0;
        line_edges = 0;
        watch_outputs = 1'b1;
        watch_lines = 1'b1;
        repeat (cycles) @(posedge clk);
        #0.1;
        watch_outputs = 1'b0;
        watch_lines = 1'b0;
    endtask

    function automatic bit finished(input int cycles);
        return done === 1'b1 && cal_fail === 1'b0 && !$isunknown(code) && cycles <= DONE_CYCLES;
    endfunction

    function automatic bit failed_band(input int which_band, input int cycles);
        return cal_fail === 1'b1 && done === 1'b0 && code === 3'd0 && dut.search.calibrated[which_band] === 1'b0
            && dut.search.failed[which_band] === 1'b1 && cycles <= DONE_CYCLES;
    endfunction

    function automatic string outcome(input int cycles);
        return $sformatf("code %0d, done %b, cal_fail %b after %0d cycles, strobed codes %s", code, done, cal_fail,
            cycles, sweep_text());
    endfunction

    // Each code as the peak
    // A peak at code 0 takes no code and must still find the tone. A peak at code 7 leaves code 7 near hold,
    // so code 0 must be checked too.
    task automatic peak_case(input logic which_band, input int peak);
        int cycles;
        int ends;
        string name;
        restore_defaults();
        set_peak(which_band, peak);
        start(which_band);
        wait_done(cycles);
        ends = ends_of(which_band, peak);
        name = $sformatf("band %0d peak at code %0d", which_band, peak);
        if (peak == 0) name = {name, ", done without cal_fail"};
        if (peak == 7) begin
            ends = 2;
            name = {name, ", code 0 checked"};
        end
        verify(name, finished(cycles) && code === peak && full_sweep(ends), outcome(cycles));
    endtask

    // The bench's level against the settled det
    task automatic level_case(input logic which_band);
        int cycles;
        real expected_v;
        restore_defaults();
        start(which_band);
        wait_done(cycles);
        repeat (10) @(posedge clk);
        expected_v = level_of(which_band, code);
        verify($sformatf("band %0d bench level agrees with det", which_band),
            finished(cycles) && det_v - expected_v < SETTLE_V && expected_v - det_v < SETTLE_V,
            $sformatf("det %.4f V at code %0d, the bench expects %.4f V", det_v, code, expected_v));
        $display("band %0d at the tone: det %.4f V, slope %.1f mV/dB, done after %0d cycles", which_band, expected_v,
            1.0e3 * (level_of_gain(gain_of(which_band, code) - 0.05) - level_of_gain(gain_of(which_band, code) + 0.05)) / 0.1,
            cycles);
    endtask

    // Equal levels keep the lower code
    // Every code lies at the tone, at 12 dB when it is first or second, at other_db otherwise and at last_db
    // for code 7.
    task automatic tie_case(input string name, input int first, input int second, input real other_db,
            input real last_db);
        int cycles;
        restore_defaults();
        for (int which_code = 0; which_code < 8; which_code++) begin
            dut.rf.f0_hz[1][which_code] = tone_of(1);
            dut.rf.peak_db[1][which_code] = (which_code == first || which_code == second) ? 12.0 : other_db;
        end
        dut.rf.peak_db[1][7] = last_db;
        start(1);
        wait_done(cycles);
        verify(name, finished(cycles) && code === first && full_sweep(ends_of(1, first)), outcome(cycles));
    endtask

    // A bank whose every code gives the same level cannot be told from a missing tone
    task automatic flat_case();
        int cycles;
        restore_defaults();
        for (int which_code = 0; which_code < 8; which_code++) begin
            dut.rf.f0_hz[1][which_code] = tone_of(1);
            dut.rf.peak_db[1][which_code] = 12.0;
        end
        start(1);
        wait_end(cycles);
        verify("flat response over the whole bank reads as no tone", failed_band(1, cycles) && full_sweep(2),
            outcome(cycles));
    endtask

    // Offset at the edge of the budget
    // A code is taken only when it beats the hold by more than |offset_v| + unresolved_v, so the chosen
    // code's settled det may lie at most that much (plus SETTLE_V) above the best code's.
    task automatic offset_case(input logic which_band, input int peak, input real offset);
        int cycles;
        int best;
        real bound_v;
        real error_v;
        real error_db;
        real limit_db;
        restore_defaults();
        set_peak(which_band, peak);
        dut.compare.offset_v = offset;
        start(which_band);
        wait_done(cycles);
        best = best_code(which_band);
        bound_v = (offset < 0.0 ? -offset : offset) + dut.compare.unresolved_v;
        error_v = level_of(which_band, code) - level_of(which_band, best);
        error_db = gain_of(which_band, best) - gain_of(which_band, code);
        limit_db = hidden_db(gain_of(which_band, best), bound_v + SETTLE_V);
        verify($sformatf("offset %+0.0f mV band %0d peak at code %0d", offset * 1.0e3, which_band, peak),
            finished(cycles) && error_v <= bound_v + SETTLE_V,
            $sformatf("code %0d, %.2f dB and %.1f mV of det below code %0d, bound %.1f mV or %.2f dB, done %b, cal_fail %b after %0d cycles",
                code, error_db, error_v * 1.0e3, best, (bound_v + SETTLE_V) * 1.0e3, limit_db, done, cal_fail, cycles));
        if (finished(cycles) && error_v <= bound_v + SETTLE_V)
            $display("    code %0d, %.2f dB below code %0d, within the %.2f dB that one decision hides", code, error_db, best, limit_db);
    endtask

    // Unknown or unresolved decisions read as not better, so code 7 reads as short and the tone as present
    task automatic unknown_case(input string name, input int mode, input real unresolved);
        int cycles;
        restore_defaults();
        set_peak(1, 5);
        dut.compare.unresolved_v = unresolved;
        unknown_mode = mode;
        start(1);
        wait_done(cycles);
        verify(name, finished(cycles) && code === 3'd0 && full_sweep(1), outcome(cycles));
        unknown_mode = 0;
    endtask

    // Search without the tone, then again with it after rst_n
    task automatic no_tone_case(input logic which_band, input real offset);
        string name;
        int cycles;
        restore_defaults();
        set_peak(which_band, 3);
        dut.compare.offset_v = offset;
        name = $sformatf("no tone, offset %+0.0f mV, band %0d", offset * 1.0e3, which_band);
        start(which_band, TONE_OFF_DBM);
        wait_end(cycles);
        verify({name, ": cal_fail with code 0 and nothing stored"}, failed_band(which_band, cycles) && full_sweep(2),
            outcome(cycles));

        // Run on without the tone
        clear_monitors();
        watch(QUIET_CYCLES);
        verify($sformatf("%s: no strobe, swap, sample or check edge over %0d cycles", name, QUIET_CYCLES),
            line_edges == 0 && !outputs_moved && reset_x === 1'b1 && failed_band(which_band, 0),
            $sformatf("%0d line edges, outputs moved %b, reset_x %b, %s", line_edges, outputs_moved, reset_x,
                outcome(QUIET_CYCLES)));

        // Reset with the tone on
        start(which_band);
        wait_done(cycles);
        verify({name, ": calibrates after rst_n with the tone"},
            finished(cycles) && code === 3'd3 && full_sweep(ends_of(which_band, 3)), outcome(cycles));
    endtask

    // Search without the tone and with an offset beyond the check step
    // Both votes then read every end as short, so the band is stored at code 0 as if the tone were present.
    // This is the limit of the check, kept as a record of what the search does there.
    task automatic beyond_step_case(input logic which_band, input real offset);
        int cycles;
        restore_defaults();
        set_peak(which_band, 3);
        dut.compare.offset_v = offset;
        start(which_band, TONE_OFF_DBM);
        wait_end(cycles);
        verify($sformatf("no tone, offset %+0.0f mV beyond the %0.0f mV step, band %0d: read as a tone and stored at code 0",
                offset * 1.0e3, dut.compare.check_step_v * 1.0e3, which_band),
            finished(cycles) && code === 3'd0 && dut.search.calibrated[which_band] === 1'b1 && full_sweep(1),
            outcome(cycles));
    endtask

    // better changes exactly at F4 of code 4, the capture of its second vote
    // The levels rise to code 4 and drop after it, so best goes from 3 to 4 (every bit changes) or stays at 3.
    task automatic capture_edge_case(input logic old_value, input logic new_value);
        string name;
        int cycles;
        bit registered;
        int previous;
        int loaded;
        int expected;
        name = $sformatf("better %s at the capture edge", new_value ? "rises" : "falls");
        restore_defaults();
        for (int which_code = 0; which_code < 8; which_code++) begin
            dut.rf.f0_hz[1][which_code] = tone_of(1);
            dut.rf.peak_db[1][which_code] = which_code <= 4 ? 8.0 + which_code : 8.0;
        end
        start(1);
        wait_strobe_of(4);
        @(posedge strobe);
        forced_better = old_value;
        force dut.search.better = forced_better;
        @(negedge clk);
        forced_better = new_value;
        #0.1;
        registered = dut.search.first_vote && dut.search.decision;
        previous = dut.search.best;
        @(negedge strobe);
        release dut.search.better;
        #0.1;
        loaded = dut.search.best;
        expected = registered ? 4 : previous;
        $display("    registered vote %b, best %0d before the act edge and %0d after it", registered, previous, loaded);
        wait_done(cycles);
        verify({name, ": best loads the code that the registered vote implies"},
            finished(cycles) && loaded === expected && code === expected && strobed(code) && sample_count == 3 + registered,
            $sformatf("expected code %0d, best %0d after the act edge, %0d samples, %s", expected, loaded, sample_count,
                outcome(cycles)));
    endtask

    // Band change in the middle of a search, with a different peak in each band
    task automatic band_change_case(input logic from_band, input logic to_band);
        string name;
        int cycles;
        int peak [0:1];
        bit dropped;
        bit not_flagged;
        bit kept;
        string kept_text;
        peak[0] = 2;
        peak[1] = 5;
        name = $sformatf("band change %0d to %0d", from_band, to_band);
        restore_defaults();
        set_peak(0, peak[0]);
        set_peak(1, peak[1]);
        start(from_band);
        wait_strobe_of(4);

        // Change the pin after the first strobe of code 4
        select(to_band);
        cycles = 0;
        while (reset_x !== 1'b1 && cycles < 10) begin
            @(posedge clk);
            #0.1;
            cycles++;
        end
        dropped = (dut.search.calibrated[from_band] === 1'b0) && code === 3'd0;
        clear_monitors();
        begin
            int more;
            wait_done(more);
            cycles += more;
        end
        verify({name, ": new band searches from code 0 to done"},
            dropped && finished(cycles) && code === peak[to_band] && full_sweep(ends_of(to_band, peak[to_band])),
            $sformatf("search dropped %b, %s", dropped, outcome(cycles)));

        // Return to the band that was left
        select(from_band);
        #0.1;
        not_flagged = (done === 1'b0) && (dut.search.calibrated[from_band] === 1'b0);
        clear_monitors();
        wait_done(cycles);
        verify({name, ": band left stores nothing and searches again"},
            not_flagged && finished(cycles) && code === peak[from_band] && full_sweep(ends_of(from_band, peak[from_band])),
            $sformatf("done low at once %b, %s", not_flagged, outcome(cycles)));

        // Both codes kept
        select(to_band);
        #0.1;
        kept = done === 1'b1 && code === peak[to_band];
        kept_text = $sformatf("band %0d shows code %0d with done %b", to_band, code, done);
        select(from_band);
        #0.1;
        kept = kept && done === 1'b1 && code === peak[from_band];
        kept_text = {kept_text, $sformatf(", band %0d code %0d with done %b", from_band, code, done)};
        verify({name, ": both bands keep their codes"}, kept, kept_text);
    endtask

    // Band change during the check of code 0, in a band without its tone
    task automatic check_change_case();
        int cycles;
        bit dropped;
        bit not_flagged;
        restore_defaults();
        set_peak(0, 2);
        set_peak(1, 5);
        start(0, TONE_OFF_DBM);
        cycles = 0;
        while (!(check === 1'b1 && code === 3'd0) && cycles < DONE_CYCLES) begin
            @(posedge clk);
            #0.5;
            cycles++;
        end

        // Move to band 1 with its tone
        select(1);
        pin_dbm = TONE_DBM;
        cycles = 0;
        while (reset_x !== 1'b1 && cycles < 10) begin
            @(posedge clk);
            #0.1;
            cycles++;
        end
        // check is registered on the falling edge, so it falls half a cycle after the search is dropped
        @(negedge clk);
        #0.1;
        dropped = check === 1'b0 && dut.search.calibrated[0] === 1'b0 && dut.search.failed[0] === 1'b0;
        clear_monitors();
        begin
            int more;
            wait_done(more);
            cycles += more;
        end
        verify("band change during the tone check: band 1 searches from code 0 to done",
            dropped && finished(cycles) && code === 3'd5 && full_sweep(ends_of(1, 5)),
            $sformatf("search dropped %b, %s", dropped, outcome(cycles)));

        // Return to band 0, now with its tone
        select(0);
        #0.1;
        not_flagged = done === 1'b0 && cal_fail === 1'b0;
        clear_monitors();
        wait_done(cycles);
        verify("band change during the tone check: band 0 marked nothing and calibrates with its tone",
            not_flagged && finished(cycles) && code === 3'd2 && full_sweep(ends_of(0, 2)),
            $sformatf("done and cal_fail low at once %b, %s", not_flagged, outcome(cycles)));
    endtask

    // Reset in the middle of a search, with the other band calibrated
    task automatic reset_case();
        int cycles;
        bit cleared;
        bit band0_cleared;
        restore_defaults();
        set_peak(0, 2);
        set_peak(1, 5);
        start(0);
        wait_done(cycles);
        select(1);
        wait_strobe_of(4);

        // Assert rst_n between edges and keep the clock running
        #1.0;
        rst_n = 1'b0;
        #0.1;
        cleared = code === 3'd0 && done === 1'b0 && cal_fail === 1'b0 && strobe === 1'b0 && swap === 1'b0
            && sample === 1'b0 && check === 1'b0 && reset_x === 1'b1
            && dut.search.calibrated[0] === 1'b0 && dut.search.calibrated[1] === 1'b0;
        repeat (2) @(posedge clk);
        band = 1'b0;
        #0.1;
        band0_cleared = code === 3'd0 && done === 1'b0 && cal_fail === 1'b0;
        band = 1'b1;
        repeat (2) @(posedge clk);
        #0.1;
        cleared = cleared && code === 3'd0 && done === 1'b0 && strobe === 1'b0 && sample === 1'b0;
        verify("reset mid search clears the search and both bands", cleared && band0_cleared,
            $sformatf("in reset: code %0d, done %b, cal_fail %b, strobe %b, swap %b, sample %b, check %b, reset_x %b, band 0 cleared %b",
                code, done, cal_fail, strobe, swap, sample, check, reset_x, band0_cleared));

        @(negedge clk);
        rst_n = 1'b1;
        clear_monitors();
        wait_done(cycles);
        verify("reset mid search restarts after rst_n rises", finished(cycles) && code === 3'd5 && full_sweep(ends_of(1, 5)),
            outcome(cycles));
    endtask

    // Return to a calibrated band with the tone off
    task automatic return_case();
        int cycles;
        bit at_once;
        restore_defaults();
        set_peak(0, 2);
        set_peak(1, 5);
        start(0);
        wait_done(cycles);
        select(1);
        clear_monitors();
        wait_done(cycles);
        verify("return: band 1 calibrated after band 0", finished(cycles) && code === 3'd5 && full_sweep(ends_of(1, 5)),
            outcome(cycles));

        // Stop the clock low, then change the pin
        pin_dbm = TONE_OFF_DBM;
        repeat (3) @(posedge clk);
        clock_on = 1'b0;
        #(4 * HALF_PERIOD_NS);
        clear_monitors();
        band = 1'b0;
        #0.1;
        at_once = edges == 0 && code === 3'd2 && done === 1'b1;
        verify("return: band 0's code and done at once with no clock edge", at_once,
            $sformatf("code %0d, done %b after %0d clock edges", code, done, edges));

        // Run on with the tone off
        clock_on = 1'b1;
        watch(60);
        verify("return: no strobe, swap, sample or check over 60 cycles", strobe_codes.size() == 0 && sample_count == 0
            && line_edges == 0 && !outputs_moved && code === 3'd2 && done === 1'b1,
            $sformatf("%0d strobes, %0d samples, %0d line edges, outputs moved %b", strobe_codes.size(), sample_count,
                line_edges, outputs_moved));
    endtask

    // Return to a failed band, with band 1 calibrated in between
    task automatic failed_return_case();
        int cycles;
        bit at_once;
        restore_defaults();
        set_peak(0, 2);
        set_peak(1, 5);
        start(0, TONE_OFF_DBM);
        wait_end(cycles);
        verify("failed return: band 0 fails without its tone", failed_band(0, cycles), outcome(cycles));

        select(1);
        pin_dbm = TONE_DBM;
        clear_monitors();
        wait_done(cycles);
        verify("failed return: band 1 calibrated after band 0 failed",
            finished(cycles) && code === 3'd5 && full_sweep(ends_of(1, 5)), outcome(cycles));

        // Stop the clock low, then return with band 0's tone on
        repeat (3) @(posedge clk);
        clock_on = 1'b0;
        #(4 * HALF_PERIOD_NS);
        clear_monitors();
        select(0);
        #0.1;
        at_once = edges == 0 && cal_fail === 1'b1 && done === 1'b0 && code === 3'd0;
        verify("failed return: band 0 shows cal_fail, done low and code 0 with no clock edge", at_once,
            $sformatf("code %0d, done %b, cal_fail %b after %0d clock edges", code, done, cal_fail, edges));

        // Run on with the tone on
        clock_on = 1'b1;
        watch(QUIET_CYCLES);
        verify($sformatf("failed return: no search of band 0 over %0d cycles with its tone on", QUIET_CYCLES),
            strobe_codes.size() == 0 && line_edges == 0 && !outputs_moved && reset_x === 1'b1 && failed_band(0, 0),
            $sformatf("%0d strobes, %0d line edges, outputs moved %b, reset_x %b, %s", strobe_codes.size(), line_edges,
                outputs_moved, reset_x, outcome(QUIET_CYCLES)));
    endtask

    initial begin
        wait (dut.loaded);
        #1;
        save_defaults();

        $display("levels");
        level_case(0);
        level_case(1);

        $display("each code as the peak");
        for (int which_band = 0; which_band < 2; which_band++)
            for (int peak = 0; peak < 8; peak++) peak_case(which_band, peak);

        $display("ties");
        tie_case("tie of codes 2 and 5 keeps code 2", 2, 5, 9.0, 9.0);
        tie_case("tie of codes 3 and 4 keeps code 3", 3, 4, 9.0, 9.0);
        tie_case("flat response over codes 0 to 6 keeps code 0", 0, 0, 12.0, 9.0);
        flat_case();

        $display("offset at the budget, +-18 mV");
        for (int which_band = 0; which_band < 2; which_band++)
            for (int peak = 0; peak < 8; peak++) begin
                offset_case(which_band, peak, BUDGET_OFFSET_V);
                offset_case(which_band, peak, -BUDGET_OFFSET_V);
            end

        $display("unresolved and unknown decisions");
        unknown_case("every decision unresolved", 0, 1.0);
        unknown_case("every decision unknown", 1, 0.1e-3);
        unknown_case("first decision unknown, second better", 2, 0.1e-3);
        unknown_case("first decision better, second unknown", 3, 0.1e-3);

        $display("decision changing at its capture edge");
        capture_edge_case(1'b1, 1'b0);
        capture_edge_case(1'b0, 1'b1);

        $display("no tone");
        for (int which_band = 0; which_band < 2; which_band++) begin
            no_tone_case(which_band, 0.0);
            no_tone_case(which_band, NO_TONE_OFFSET_V);
            no_tone_case(which_band, -NO_TONE_OFFSET_V);
        end

        $display("no tone with an offset beyond the check step, a limit of the check");
        for (int which_band = 0; which_band < 2; which_band++) begin
            beyond_step_case(which_band, BEYOND_CHECK_OFFSET_V);
            beyond_step_case(which_band, -BEYOND_CHECK_OFFSET_V);
        end

        $display("band change in the middle of a search");
        band_change_case(1'b1, 1'b0);
        band_change_case(1'b0, 1'b1);
        check_change_case();

        $display("reset in the middle of a search");
        reset_case();

        $display("return to a calibrated band");
        return_case();

        $display("return to a failed band");
        failed_return_case();

        $display("%0d checks, %0d passed", passes + failures, passes);
        foreach (misses[index]) $display("missed: %s", misses[index]);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung bench before it prints its summary, so the run fails
    initial begin
        #1.0e6;
        $display("error: the search bench did not finish within 1 ms of simulated time");
        $fatal(1);
    end

endmodule

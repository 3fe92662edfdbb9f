// Search bench parameters
// One resonance a code, 0.6 GHz apart, with code 3 on the tone of each band (25.5 and 28 GHz).
    for (int which_band = 0; which_band < 2; which_band++)
        for (int which_code = 0; which_code < 8; which_code++) begin
            rf.f0_hz[which_band][which_code] = (which_band ? 28.0e9 : 25.5e9) + (3 - which_code) * 0.6e9;
            rf.q[which_band][which_code] = 4.0;
            rf.peak_db[which_band][which_code] = 12.0;
        end
    rf.ip1db_dbm = -20.0;
    rf.smoothness = 2.0;

    // About 0.81 V and 20 mV/dB at -23 dBm out
    detector.quiet_v = 0.9;
    detector.square_v_per_mw = 18.4;
    detector.saturation_v = 0.4;
    detector.tau_ns = 1.0;

    compare.vref_v = 0.92;
    compare.offset_v = 0.0;
    compare.unresolved_v = 0.1e-3;
    compare.decision_ns = 0.3;
    compare.check_step_v = 16e-3;

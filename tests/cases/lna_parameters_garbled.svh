// Garbled search bench parameters
// The file stops in the middle of an assignment, so the bench must not compile.
    compare.check_step_v = 16e-3;
    rf.ip1db_dbm = -20.0;
    detector.quiet_v =

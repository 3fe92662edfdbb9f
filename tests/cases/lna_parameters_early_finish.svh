// Search bench parameters that end the run
// The simulation stops before any check, so the bench prints no summary and must fail.
    compare.check_step_v = 16e-3;
    $finish;

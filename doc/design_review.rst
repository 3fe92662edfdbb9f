Design review
=============

The plan of the IP was reviewed before design work by reviewers who read only the specification and the plan. The table keeps each finding with its failing case, its severity, the fix taken into the design and the test or run that covers it. Cases C1 to C4 came from a second reading of the plan against the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bias HBTs with a collector on vdd exceed 1.5 V of Vce at 2.625 V and 85 C.
     - serious
     - Every HBT is kept between 0.6 V (2.375 V, -20 C) and 1.4 V (2.625 V, 85 C). Each beta helper's collector sits a diode drop below vdd, the PTAT cell is cascoded and each HBT's Vce is written beside it in its block.
     - startup bench, vce_max row at 2.625 V at every corner
   * - R2
     - With det on the positive input the comparator marks the worse code as better, so the search keeps code 7.
     - serious
     - better means x below hold, stated once in the comparator's port table.
     - offset bench polarity check (20 mV each way, both orders), cal_error row
   * - R3
     - An offset that favours the new code walks the search down the flank of the peak.
     - serious
     - Two strobes per code with the inputs exchanged, a code is taken only when both agree, and an unresolved latch reads not better.
     - logic smoke test in make test; the logic bench around the model is not built yet and is listed in signoff/pending
   * - R4
     - StrongARM kickback into unequal input capacitances is a systematic offset of tens of millivolts.
     - serious
     - The hold capacitor equals the capacitance at x, so kickback and injection act alike on both inputs.
     - offset bench (sigma row, mean read from its samples), cal_error at every corner
   * - R5
     - The detector slope falls under 20 mV/dB at ss_hot, and the detector swings beyond the compare window at ff_cold.
     - serious
     - The detector current follows a PTAT-squared law sized at ss_hot, and det reaches node x through a coupling capacitor.
     - detector bench (slope, resting and peak det), cal_error at ss_hot
   * - R6
     - The hold switch barely conducts at ss_cold at the levels of the best codes.
     - serious
     - x and hold are reset to vref near the top of vdd_lo and stay within 0.3 V below it, where the PMOS switch conducts.
     - offset bench at ss_cold, cal_error at ss_cold
   * - R7
     - A large hold capacitor cannot settle through the detector's load, and the first sample starts from a floating hold.
     - serious
     - x and hold are reset together while code 0 settles, and a sample only equalises x and hold through the switch.
     - cal_error and cal_cycles at ss_hot with lret 60 pH
   * - R8
     - A band change discarded the other band's code and searched again with no tone.
     - serious
     - One stored code and one calibrated flag per band, cleared by rst_n. A change to a calibrated band applies its code at once.
     - logic smoke test, modes bench (band_return row)
   * - R9
     - The off bank switches may not carry the -20 dBm swing.
     - serious
     - Bank drains are biased near 0.45 V and the swing is measured at every corner.
     - stress bench (lv_stress row and the lowest drain voltage)
   * - R10
     - XSPICE devices cut trtol to 1, and the calibrate runs would not fit the CI time.
     - serious
     - xtrtol is set back to 7 with a step of at most a 25th of the carrier period, and each calibrate run covers one band.
     - the CPU time and point count printed by the calibrate bench; the wall time of a whole signoff run in the design notes
   * - R11
     - Both tones are multiples of 250 MHz, so the detector ripple is always sampled at the same phase.
     - minor
     - The bench clock is 249.7 MHz.
     - detector bench (ripple at x), every calibrate run
   * - C1
     - A band change during a search stores a code measured in the wrong band and flags that band as calibrated.
     - serious
     - The search synchronises the band pin and drops a search whose band changes, storing nothing. A change to an uncalibrated band restarts at code 0.
     - logic smoke test (change in both directions mid-search)
   * - C2
     - A search started at power-good can finish before the bias has settled, so a late code wins on rising gain.
     - serious
     - rst_n must stay low until the band tone is present and at least 300 ns after both rails reach 90%, as the datasheet states. The core settles within 210 ns at every corner on the schematic, and a row of the project's own (reset_wait) keeps the start time within 250 ns.
     - calibrate bench, which releases rst_n exactly 300 ns after both rails reach 90% (the modes bench waits 400 ns); startup bench (reset_wait row)
   * - C3
     - A ramp from zero supplies can start the bias by capacitive injection while the start-up branch is dead.
     - serious
     - The startup bench adds a run that starts with both supplies up and the bias held in its zero-current state, and reports the worse start time.
     - startup bench
   * - C4
     - Gain and calibration error judged on a collector without the detector's tap shift the peak by more than a code.
     - serious
     - The RF core used by every bench contains the biased detector with its tap capacitor and the same wire loads as the top level.
     - calibrate, sparams, noise and stress benches

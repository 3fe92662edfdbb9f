Design review
=============

The plan of the IP was reviewed before design work by reviewers who read only the specification and the plan. The table keeps each finding with its failing case, its severity, the fix taken into the design and the test or run that covers it. Cases C1 to C4 came from a second reading of the plan against the specification. Findings R12 to R25 came from a review of the first whole-circuit run over corners and of its netlists. Findings R26 to R38 came from a review of the signed-off two-band design and of the plan for the 37 to 40 GHz band, and R39 from a review of its operating sequence.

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
     - logic bench around the model (logic_bench row: offsets of plus and minus 18 mV with the peak at every code in both bands, unresolved and unknown decisions) and its planted single-vote fault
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
     - logic bench (return to a calibrated band with the clock stopped), modes bench (band_return row)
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
     - logic bench and logic smoke test (change in both directions mid-search), modes bench (band_change row)
   * - C2
     - A search started at power-good can finish before the bias has settled, so a late code wins on rising gain.
     - serious
     - rst_n stays low for the wait that the datasheet's operating sequence counts from the rails' final value, and a row of the project's own (reset_wait) keeps the start time within 250 ns.
     - calibrate bench from zero supplies (power_up_error row), which releases rst_n 300 ns after both rails pass 90% of a 50 ns ramp; startup bench (reset_wait row)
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
   * - R12
     - The calibrate run from zero supplies simulated 700 ns at a 25th of the carrier period (about 490,000 points, 1,175 to 1,400 CPU seconds), so CI took 102 minutes on 8 cores.
     - serious
     - The search deck starts from the operating point with the tone on, releases rst_n 3 ns in, and takes 6 cycles a code (about 48 cycles in all). Each code's gain comes from an sp deck of the same netlist, and the drivers take one inverter a line.
     - cpu_s and tran_points of every calibrate run; the CPU sum of the whole run in the design notes
   * - R13
     - The bank did not reach the resonance at the slow corners (best code 0 with the gain still rising).
     - serious
     - A wider bank of seven unit branches, centred at tt, with the load retuned after the bank was drawn.
     - best_code row on every calibrate run (1 to 6); sparams bench prints the gain of every code
   * - R14
     - Shunt resistors across the load coil and the ring switch flattened the gain over the bank to about 1 dB.
     - serious
     - Both resistors are gone. Two stacked, biased switches per bank branch and a ring switch behind a series MIM bear the -20 dBm swing.
     - lv_stress row; the gain of every code printed by the calibrate bench; cal_error row
   * - R15
     - The square-law detector left its range near the tone in the lower band (collector at 0.18 to 0.25 V).
     - serious
     - An emitter-degenerated HBT rectifier with an NMOS cascode, whose output is folded down through mirrors, keeps every HBT above 0.6 V.
     - det_vce_min row on the detector bench
   * - R16
     - Both bands stored code 2 at tt, so the band-return row could not tell them apart, and no band change fell inside a search.
     - minor
     - The modes bench places its tones at 25 and 28.5 GHz and changes band during the first search.
     - band_codes, band_change and band_return rows of the modes bench
   * - R17
     - A square-law detector cannot give 20 mV/dB and keep 0.6 V of Vce 6 dB above the tone.
     - serious
     - The rectifier's drop grows about linearly with amplitude (see R15).
     - slope and det_vce_min rows
   * - R18
     - Without the ring damper the lower band reaches the detector about 6 dB stronger than the upper.
     - serious
     - The detector's output mirror is switched with the band (a ratio of 8 in the lower band, 26 in the upper).
     - detector bench in both bands at every corner
   * - R19
     - With 4.3 to 5.7 mV of offset sigma the exchanged strobes could reject a better code by more than 0.5 dB.
     - serious
     - The offset sigma is brought down at every corner, and the whole calibration is run with mismatch once outside CI.
     - offset row; make calibrate-mismatch, recorded in the design notes
   * - R20
     - Starting from the operating point alone did not bring a calibrate run under 400 CPU seconds.
     - serious
     - As R12: sp gains instead of a forced-code copy, and a shorter search.
     - cpu_s of every run
   * - R21
     - A larger off capacitance could carry neither the swing nor the range (on-off ratio 1.7).
     - serious
     - Unit branches with a series MIM over two stacked switches. The drawn bank's on-off ratio is about 2.3 at tt.
     - lv_stress row; best_code row; bank_span row of the capacitor bank's own configuration
   * - R22
     - The shared drain bias fell to 0.2 V with two branches on.
     - minor
     - Each bit has its own 0.45 V divider, so an on bit cannot pull an off one down.
     - stress bench, lowest off-stack node
   * - R23
     - The ring switch could not be biased and its junction clamped at -20 dBm.
     - minor
     - A series MIM lets the switch's drain sit at a divider's 0.45 V.
     - stress bench, ring drain's lowest voltage
   * - R24
     - The detector bench held code 4 at every corner.
     - minor
     - The detector bench finds each corner's best code with an sp step and runs there.
     - detector bench
   * - R25
     - The stress bench read only the tone's onset.
     - minor
     - The stress bench prints the onset peak and the settled peak, and lv_stress takes the larger.
     - stress bench
   * - R26
     - sg13_lv PMOS mirrors in the bias and the detector, and the detector's NMOS cascode, reached 1.23 to 1.29 V (and 2.17 V of drain) from the 2.5 V rail at ff, 85 C and 2.625 V.
     - serious
     - Every MOS with a terminal on the 2.5 V rail is sg13_hv. Pairs that span the vdd_lo supply itself (up to 1.26 V at ff_cold, inside the kit's 1.6 V limit) are printed apart from the rest.
     - lv_dc row (startup bench, every sg13_lv device of the IP in both states of every gate and logic line, 2.625 V, every corner)
   * - R27
     - better reached the best-code flops without a register, and the co-simulation gave the comparator about three times the time that the routed block leaves.
     - serious
     - strobe rises at a falling edge and its decision is captured by a falling-edge flop at the next falling edge, which gives the comparator a whole period less strobe's routed delay, and the search acts on it at the next rising edge. The co-simulation delays the search's outputs by 0.95 ns, at or above the routed strobe delay of the slow corner. A first cut that raised strobe at the rising edge left the comparator about 1 ns, too little at ss_cold (design notes, Compare path).
     - strobe_delay row (flow bench); logic bench case with better changing at the capture edge; logic smoke test of the lines at both edges; offset bench timing; every calibrate run
   * - R28
     - strobe, swap and sample were decoded from the slot counter, so a counter transition could fire a runt strobe.
     - serious
     - strobe, swap, sample, check and reset_x each come from their own flop: swap, sample and reset_x decoded from the next state at rising edges, strobe and check from the state at falling edges.
     - flow rows (violations, setup and hold slack); logic smoke test of the line timing
   * - R29
     - A search without the tone stored a code and raised done.
     - serious
     - A tone check after code 7 (R36). A band without a tone fails with cal_fail high, done low and code 0, and is not searched again until rst_n. The datasheet states what the user sees.
     - no_tone row (transistors, tt); logic bench no-tone cases with offsets of 0 and plus and minus 8 mV
   * - R30
     - The detector slope had 6.5% of margin at ss_hot and was never judged with mismatch.
     - moderate
     - The detector is resized for 25 mV/dB or more at every corner, and its slope over 30 mismatch samples at ss_hot is recorded.
     - slope_margin row (detector bench); make detector-mismatch, recorded in the design notes
   * - R31
     - The search's take threshold was never simulated at its worst corner with mismatch.
     - moderate
     - A row on the take threshold at tt and ss_hot, and the mismatch calibration recorded at ss_hot.
     - take_threshold row (offset bench, 30 samples at tt and ss_hot); make calibrate-mismatch CORNER=ss_hot, recorded
   * - R32
     - The nets between blocks carried no wire load and the coils no capacitance, which moved the tank by 1.5 to 2.5 codes.
     - moderate
     - Estimated loads on col and its taps, rf_out, the base and emitter feeds, det, x and hold, a shunt capacitance on every coil, and the tank recentred at 175 pH with them in place.
     - best_code row on every calibrate run; sparams bench at lret 0, 30 and 60 pH
   * - R33
     - The switch stress was read only at -20 dBm.
     - moderate
     - The stress bench raises the worst state's tone until it reaches 1.2 V, each band at its own tone, and the datasheet gives that power as the absolute maximum input.
     - stress bench (limit_input_dbm)
   * - R34
     - A shared cascode base would put the unselected core device of the third band near 1.9 V.
     - serious
     - Each path gets its own cascode base, lowered on the unselected path with a keep-alive current.
     - concerns the 37 to 40 GHz band, built next
   * - R35
     - The planned third-band tank resonates at the tone with every branch off.
     - serious
     - The third band's spread is measured first and its bank sized for codes 1 to 6.
     - concerns the 37 to 40 GHz band, built next
   * - R36
     - "No code taken" is no test for the tone, since a peak near code 0 takes no code.
     - serious
     - The best level is compared with code 7 and, when needed, code 0, with x lowered by a switched MIM (about 16 mV). The tone is present when an end falls short of the best by more than that, and code 0 is then stored when no code beat it.
     - logic bench (peak at code 0 and at code 7, no tone); offset bench check_step_mv; take_threshold row; every calibrate run
   * - R37
     - A registered decision would cost a seventh cycle a code, and registered switch lines would break the band return.
     - moderate
     - The falling-edge capture keeps six cycles a code, with strobe raised at the falling edge before. code, ring_on, done and cal_fail stay a select of the stored state by the band pin.
     - cal_cycles row; band_return row; logic bench return with the clock stopped
   * - R38
     - The CPU and wall-time budgets did not close with the third band.
     - moderate
     - Every run prints its CPU seconds and points, the calibrate, modes and detector runs step at a 12th of the carrier period, the offset bench runs at the default reltol, a calibrate run stops 2.2 ns after done, and the inverted ring line's fault reruns the no-tone bench instead of the model bench at every corner. The third band's budget is rebased on the whole run recorded in the design notes.
     - cpu_s of every run; the whole run in the design notes
   * - R39
     - Fast or unequal supply ramps can overstress sg13_lv devices, and a wait from 90% starts a slow ramp's search on rising rails.
     - serious
     - A ramp of 10 us or longer, and the wait from the rails' final value.
     - condition of use
   * - Minor
     - The detector bench integrated with gear at a fixed step and no pre-warp, the 100 MHz clock was shown at tt only while the hold droops most when hot, and every bench feeds the supplies through 0.1 ohm with no package inductance.
     - minor
     - The detector bench runs trapezoidal integration at a fixed step with its tones pre-warped. The slowest clock is recorded at ss_hot. Package inductance is not modelled: the specification gives no package, and the IP user's supply decoupling is outside the block.
     - detector bench (det_vce_min, slope_margin); make calibrate CORNER=ss_hot CLOCK=100meg, recorded in the design notes

# Design notes

These notes keep each design failure met while the IP was built, with its cause and its fix, and the cost of the long runs. The cascode pair, the ring switch and the capacitor bank are drawn, and every bench simulates their extraction (capacitance only, the switches' fingers joined by layout/merge_fingers.py). Every other block is simulated from its schematic. Each figure names the run that made it.

## RF core

**Noise figure 5.4 dB at tt and 6.8 dB at ss_hot.** The base stopper and the cascode base resistor were drawn as rppd 0.5 um wide, which is about 200 ohm um, so the 5 ohm stopper was 50 ohm in series with the input. Widening the stopper to 40 um and the Q2 base resistor to 10 um brought the noise figure to 2.6 dB at tt (noise bench, `signoff sim signoff/lna.toml noise --corner tt`).

**S11 of -2.3 dB.** Q1 at Nx 4 was too capacitive at its input and Le too large for a 50 ohm real part. Q1 went to Nx 10 with Lb 420 pH and Le 30 pH (sparams bench).

**Gain flat over the bank.** The first cut met the switch stress with 500 ohm across the load coil and 100 ohm across the ring switch. Those resistors set the load's Q, so at tt the upper band's gain spanned only 11.2 to 12.2 dB over the whole bank, and a search error of several codes would still have passed cal_error. Both resistors are gone. Each bank branch is now a series MIM over two stacked switches with their own 0.45 V bias, and the ring switch sits behind a series MIM with its drain biased at 0.45 V, so the switches bear the -20 dBm swing themselves.

**Bank short of the resonance at the slow corners.** The first bank spanned about 23 fF against 110 fF in the tank, so the best code of both bands was 0 at ss_cold and ss_hot with the gain still rising toward it. The bank is now seven unit branches (bits of 1, 2 and 4 units), each bit with its own divider and gate feeds so that an on bit cannot pull an off one down.

**Tank moved by three codes when the bank was drawn.** The first drawn bank put about 20 fF from its col line to ground, and the Metal1 strips of each switch's fingers added about 2 fF to every off branch, so the whole bank's on-off ratio fell from 2.6 on the schematic to 1.76 (cap_bank_c bench, `signoff run signoff/cap_bank.toml`). The best code at tt fell to 0 or 1 and the upper band then spread over seven codes across the corners and lret. The upper switch went to 14 um on 4 fingers and the lower one to 16 longer fingers, which made the unit narrower and cut the col line to 14.9 fF, and the load went to 180 pH at a coupling of 0.37. The best codes now stay within 1 to 6 at every corner and lret, 3 in both bands at tt with 30 pH (sparams bench at lret 0, 30p and 60p, extracted bank and ring switch).

**Ring switch off capacitance doubled by its MIM.** The extracted ring switch read 84 fF off against 41 fF on the schematic, 22 fF of it from the 2.4 pF MIM's bottom plate and 12.5 fF from the coupling of drain and source strips, so Ron times Coff reached 690 fs at ss_hot against the block's own 650 fs row. The MIM went to 1.35 pF and the switch to 140 um, which gives 379 to 577 fs (`signoff run signoff/ring_switch.toml`).

**Stress bench without a value after the extraction.** The bench saved schematic node names of the bank, which the extracted netlist does not hold, so lv_stress gave no value. It now names the extracted nets. Those names come from layout coordinates, so a change of the bank's layout makes the bench fail until the names follow, rather than pass on missing nodes.

**Tank a code low once wire loads were added.** The nets between blocks now carry estimated loads (col 5 fF and its bank, detector and output taps 2, 1 and 2 fF, rf_out 4 fF, the base and emitter feeds 3 fF each, det 3 fF, x and hold 2 fF each), and every coil a shunt capacitance (5 fF on the load coil, Lb and the output coil, 3 fF on the ring, 1 fF on Le and lret). With the load at 180 pH the best codes fell to 0 to 5 over the corners and lret (upper band 0 at ss_hot and 60 pH), and S11 at ss_hot rose from -9.0 to -7.9 dB (sparams bench, four corners, lret 0, 30p and 60p). The load went to 175 pH, which gives 1 to 5 (173 pH gave 1 to 6, 176 pH 1 to 5 with less room at the low end), and Lb to 390 pH, which gives -8.85 dB at worst. The bank keeps little to spare at either end: at ss_hot and 60 pH the upper band's code 1 is 0.13 dB above code 0, and at ff_cold and 0 pH its code 5 is 0.05 dB above code 6. Widening the reach needs a new drawn bank, which was not done here.

## Layout

**Transistor bars in the wrong place.** The multi-finger NMOS helper took the largest Activ shape of the kit's nmos PCell as its active area. At 3.5 um fingers that shape is a 0.3 um square, so every bar was placed off the device. It now takes the union of the Activ shapes.

**Feed resistor in the next bit.** The unit was drawn narrower than its devices, so the last unit's drain feed sat inside the next bit's resistor column, where its via met the next bit's lines (M2.b) and LVS split the bias nets. The unit width now covers its feeds.

**One device a finger.** Magic extracts one MOS for every finger, 140 for the bank and 56 for the ring switch, which multiplies the model evaluations of every transient point. layout/merge_fingers.py joins parallel fingers into one device with their width, junction areas and perimeters summed, tests/test_merge_fingers.py checks it, and signoff judges the joined netlist against the schematic and against Magic's capacitance through the `extracted` key.

## Detector

**Detector out of range near the tone.** The square-law device's collector fell to 0.25 V at tt and 0.18 V at ff_cold in the lower band at -34 dBm, below the 0.6 V floor of every HBT. A square law cannot give 20 mV/dB and keep that headroom from vdd_lo. The detector is now an HBT rectifier with 1 kohm and a capacitor on its emitter, its collector held near 1.1 V by an NMOS cascode, and its current folded down through a PMOS mirror and an output mirror into the load. The output mirror is switched with the band (the ring gate), so the lower band's stronger swing does not need a switched tap. A row of the project's own (det_vce_min) holds every detector HBT at 0.6 V or more at the tone plus 6 dB.

**Slope under 20 mV/dB after the tank was retuned.** With the load at 180 pH and a coupling of 0.37, the lower band at ss_hot read 17.4 mV/dB and the upper band 19.7 mV/dB (detector bench, every corner). The output mirror went from 6 to 8 in the lower band and from 22 to 26 in the upper. The upper band then gained only 1%, because its output sat near 0.36 V at ss_hot and compressed, so the sink and output devices were doubled in width at the same ratio. The slope at ss_hot is now 21.3 mV/dB in the upper band and 23.0 mV/dB in the lower (detector bench, every corner).

**Low-voltage devices on the 2.5 V rail.** At ff with best-case passives, 85 C and 2.625 V, the bias's sg13_lv PMOS mirror reached 1.27 and 1.29 V source-drain, the detector's PMOS mirror 1.23 V, and the detector's sg13_lv NMOS cascode had its drain at 2.17 V. The detector's cascode and mirror are now sg13_hv. An all-sg13_hv bias mirror failed its operating point at ss_cold in the detector and sparams benches, so the bias keeps its sg13_lv mirror with sg13_hv cascodes under the outputs, which hold every sg13_lv drain 0.53 to 0.63 V below vdd. The startup bench now prints the largest DC terminal pair of every sg13_lv device in the IP, settled and after a second start-up with every gate and logic line flipped, and the lv_dc row holds it at 1.2 V at 2.625 V. A pair whose two terminals lie within the vdd_lo supply is bounded by that supply, which the specification sets at 1.14 to 1.26 V for the compare path, drivers and switches, so such pairs are printed apart as lv_rail_pair_v (1.26 V at ff_cold, inside the kit's 1.6 V limit for every sg13_lv pair) and only pairs with a terminal outside vdd_lo are held at 1.2 V. The first classification, by terminals within 10 mV of a rail, read 1.227 V at ff_cold on the comparator's side select, whose inner stack node floats 30 mV under vdd_lo. With the supply rule the largest pair is 0.82 V, on the bias mirror at ff_cold (startup bench, four corners, `--at vdd=2.625`). The kit's sg13_hv model cards give 1.6 V for drain-bulk and source-bulk, which hv devices here exceed (the cascode base pull-down xmcasoff among them). The process specification measures the thick-oxide devices at 3.3 V drain-source with the bulk at the source, so that figure was not taken as binding, and nothing was changed for it.

**Slope margin.** The slope was raised to 25 mV/dB or more at every corner, so that a mismatch sigma of about 5% of the slope still leaves the specification's 20 mV/dB. The tap went from 32 to 80 fF, the rectifier to one full PTAT unit over 750 ohm, and the output mirror to 6.5 in the lower band and 18.5 in the upper. A copy of the rectifier's rest current is fed into the node behind the upper band's extra output fingers, which keeps det at 0.67 V at rest and 0.53 V at the tone at ss_hot, so the output stays in saturation. Without it, a scratch run of an earlier cut over 16 mismatch seeds lost up to 30% of the slope, because the kit gives every npn13G2 a 10% area mismatch whatever its Nx. The detector's rest current rose from about 155 to 447 uA at tt. The slope now reads 28.7 mV/dB at ss_hot (upper band), 40.8 at ss_cold, 51.2 at tt and 72.9 at ff_cold at the least, with det_vce_min 0.744 V or more (detector bench, each corner). det settled within 1.05 mV of its final level two cycles after a code step at ff_cold, against 0.81 mV before. With the first strobe now 1.5 cycles after the code step, the detector bench reads the settling error 6 ns after each step: 3.50 mV at ff_cold, 0.048 dB at that corner's least slope, and 1.93 mV at ss_hot, 0.067 dB (detector bench, the clean-clone CI run of commit 03c7ebd).

**Detector bench read with gear and no pre-warp.** The bench integrated with gear at a fixed step, which answers about 2% high in frequency. It now runs trapezoidal integration at a fixed step of a 20th of the 28 GHz period with each band's source pre-warped. Gear at the same step damps the tank and read the upper band's slope 7% low. A 25th of the period read 28.733 against 28.731 mV/dB at ss_hot. The bench's settled reads come 12 ns after each step instead of 16, and a corner costs 298 to 421 CPU seconds against 447 to 825 before (`signoff sim signoff/lna.toml detector`, each corner, this machine).

## Compare path

**Polarity check reading four errors.** In ngspice's control language `let seen = b_read > vh` redirects the output to a file named vh instead of comparing, and `vector(4)` holds 0 to 3 rather than zeros. The comparator's sign was right. The bench now uses gt, lt and ne and sets each expected value.

**Offset sigma of 4.3 to 5.7 mV.** The exchanged strobes reject a better code whose gain is within the offset, so with a 3-sigma part the search error could exceed 0.5 dB. The preamplifier moved into the front end, where its offset is stored on two 150 fF capacitors while reset_x or sample is high, the two moments when x and hold are equal. The comparator keeps its StrongARM, and one OAI22 gate now picks the side by swap, so the compare path has 37 MOS instead of 62.

**Held level lost at every exchange.** The old preamplifier's large input gates moved their charge, with Miller effect, between x and hold at each exchange, which pulled them together by about 30% of their difference per code at tt. The old offset bench sampled in every slot and hid it. The new preamplifier is small and neutralised by about 5 fF from each gate to the opposite drain, which leaves about 1% a code at tt.

**Offset bench without vdd.** The offset row names the detector and the comparator, but the bench drove det from an ideal source at a guessed level and never used vdd, so signoff refused to judge the row at the corners. The bench now runs the bias block and the detector from vdd and vdd_lo, with the detector's input at vdd as the collector sits with no tone, and steps det by a current mirrored from a copy of the detector's load, so every threshold is taken from det as simulated. A current sized for the typical load gave steps of only 0.7 of the intended at ff_cold. The bench follows the search's 6-cycle codes with a one-cycle sample, and steps det by 1 mV a slot over plus and minus 6 mV to hold a run near 20 CPU seconds. A run whose threshold lies outside the ramp is counted in clipped_ramps, and its offset then reads as a lower bound. With 0.5 mV steps, 5 of 120 runs over the four corners clipped, at ss_hot and ff_cold (offset bench, `signoff sim signoff/lna.toml offset --corner tt,ss_cold,ss_hot,ff_cold`, 30 samples each, schematic).

**Hold capacitor on the wrong rail.** The hold capacitor's bottom plate returned to gnd while the detector filter returns to vdd_lo, so a step on vdd_lo moved x and not hold. It now returns to vdd_lo.

**Decision captured at the edge that acted on it.** better reached the best-code flops with no register, so a decision that resolved at the edge could load some bits of best and not others. The search's first registered cut captured better in a falling-edge flop in the middle of each strobe, which rose at a rising edge, acted on it at the next rising edge, and drove strobe, swap, sample, check and reset_x each from its own flop. The co-simulation delays the search's outputs by 0.95 ns, at or above the routed strobe delay at the slow corner, and the offset bench changes its lines 0.95 ns after each edge and reads each decision 50 ps before the falling edge. That left the comparator about 1 ns, which failed at ss_cold (next entry).

**Comparator out of time at ss_cold.** The clean-clone CI run of commit 30aec5c failed two rows at ss_cold. In the lower band at 60 pH the search kept code 0 while code 1 was 0.55 dB better (cal_error 0.5537 dB), although x lay 20.6 mV below hold at both strobes of code 1 (calibrate bench with `--at record=1`). The model bench stopped, because its offset deck at ss_cold found no better decision in either ramp: better read 0.01 to 0.40 V at the capture over plus and minus 7.5 mV, and the offset read -6.8 mV with no mismatch. At ss_cold the StrongARM with its 0.5 um latch and its side select of two PMOS in series does not bring better up within the 1.05 ns between strobe's arrival and the falling edge, even for 20 mV at x. strobe and check now come from falling-edge flops. strobe rises at the falling edge in the cycle before each strobe slot and falls at the falling edge that captures its decision, so the comparator has a whole period less strobe's routed delay, 3.1 ns at 250 MHz. The first strobe then comes 1.5 cycles (6 ns) after the code changes instead of 2, and the detector bench reads its settling error there. check rises half a cycle into each check slot, a period before the check's first strobe as before, and falls at the capture of its second decision, so no line moves after done or cal_fail. The same ss_cold run then took code 1 (cal_error 0 dB, 442.97 CPU seconds). In the clean-clone CI run of commit 03c7ebd, with the reset switches of the next entry, the take threshold read -1.93 mV mean and 0.80 mV sigma at tt (|mean| + 3 sigma 4.34 mV) and -1.90 mV and 0.91 mV at ss_hot (4.63 mV), the offset sigma 1.17 mV at tt and 1.15 mV at ss_hot, and the slowest decision resolved 1.75 ns after strobe at tt and 1.93 ns at ss_hot (offset bench, 30 samples at each corner). Before the reset switches were widened, 29 offset samples at ss_cold read a sigma of 0.77 mV and a take threshold of -1.46 mV mean and 0.84 mV sigma, with resolve times up to 2.0 ns (`signoff sim signoff/lna.toml offset --corner ss_cold`, this machine). Its sample 5 failed its operating point with NaN at the first iteration, as in the entry on NaN below, and ss_cold is not one of the take threshold row's corners. The model bench at ss_cold read an offset of -0.37 mV with no mismatch, no clipped ramp and a gain error of 0.045 dB (`signoff sim signoff/lna.toml model --corner ss_cold`, 575.5 CPU seconds).

**Offset from the reset at ss_cold.** In the clean-clone CI run of commit 9677c49 the upper band at ss_cold and 60 pH kept code 0 while code 1 was 0.28 dB better (cal_error 0.2786 dB, inside the 0.5 dB limit). A copy of that run's search deck that saved the compare path showed x 13.8 mV below hold at both strobes of code 1, but inp - inn at the StrongARM read -3 and -114 mV where the preamplifier's gain of 3.5 gives +48 and -48 mV: about -60 mV of offset, 17 mV referred to x, carried from the reset. The run releases rst_n 3 ns after the tone starts, so det falls about 0.2 V during the two reset cycles, as it also moves at a band change. The 1 um reset switches at x and hold left x 1.5 mV from vref when the reset ended, and the 0.5 um PMOS that set inp and inn to vbias (about 0.66 V at ss_cold, little overdrive) could not follow the preamplifier's swing. The reset switches went to 4 um and the offset storage switches to 2 um. The same deck then read x within 0.05 mV of hold and inp - inn within 2.7 mV at the end of the reset, about -8 mV at the StrongARM (2.3 mV referred to x) at code 1, and took code 1, the best code. The offset bench holds det still through its reset, so it does not see this. A copy of the offset bench with det falling 0.2 V during the first reset read thresholds of -7 to -10 mV at ss_cold, most of it det still settling after the reference read during the reset, so that change was not kept. The calibrate runs, which start the tone and the reset together, hold this effect through cal_error.

**Tone check.** Without a tone every code ties, and the search stored code 0 as calibrated. After code 7 the search now lowers x by a switched 3 um MIM (a mean of 16.8 mV at tt and 16.2 mV at ss_hot over 30 samples, read a period after check rises as the search strobes, offset bench check_step_mv in the clean-clone CI run of commit 03c7ebd) and compares x at code 7, and then at code 0 when code 7 is within the step, with the held best level. The tone is present when an end falls short of the best by more than the step. hold carries the same MIM to vdd_lo, so both inputs keep equal capacitance. The step lies above the take threshold's |mean| + 3 sigma at both corners and below the 2 dB or more by which the worse end of the bank falls short of the best code (about 50 mV at 25 mV/dB). A search takes 52 cycles from rst_n when code 7 is short and 57 when code 0 is checked too. On transistors at tt with no tone the search raised cal_fail after 57 cycles with done low and code 0, and every compare-path line stayed still for the next 100 ns (no_tone bench). Around the model, an offset above the step (plus or minus 20 mV with a 16 mV step) reads no tone as a tone, and the logic bench keeps that case to show the limit.

**Operating point lost to NaN.** One mismatch sample of the offset bench at tt failed its operating point. Every node was NaN after the first iteration, from the HBTs' self-heating evaluated at zero bias, and gmin and source stepping then failed. The offset, calibrate and codes decks now set the supplies as the starting guess of the operating point (.nodeset), which solved that sample and gave the same offset as skipping the first iteration.

**Planted fault not caught at ss_hot.** In the clean-clone CI run of commit 9677c49 the copy with the short cascode base resistor read vce_max 1.65 to 1.67 V at tt, ss_cold and ff_cold, but its startup run at ss_hot failed the operating point with NaN at the first iteration, and signoff then counted the row as not measured rather than failed. The startup deck starts from zero supplies, where every HBT of the ramped copy sits at zero bias. It now sets the rails as the starting guess (.nodeset), and the operating point still solves to zero supplies. The patched copy then read 1.679 V at ss_hot, and the unpatched bench read the same figures as before at every corner to within 0.5 ns of start time (startup bench, four corners, both supplies).

## Calibration run

**AC after the search impossible.** ngspice reinitialises every XSPICE instance for a new analysis, and the d_cosim instance cannot restart its Icarus simulation ("This VVP simulation has already run"). The calibrate bench is therefore a command (benches/calibrate.py) that runs two decks through the same header and netlist: the search on the whole circuit, and an sp deck of the analog part with the logic lines held at their levels after done, which gives the S21 of every code at the band tone.

**Calibrate run too slow for CI.** From zero supplies with rst_n 300 ns after the rails, a tt run of the upper band had 492,760 points and took 1,225 CPU seconds, and a clean-clone CI run of that design took 102 minutes on 8 cores. The search deck now starts from the operating point with the tone on and releases rst_n 3 ns in, the search takes 6 cycles a code with a two-cycle reset (about 48 cycles from rst_n to done), every switch line passes one inverter from the logic's own inverse, and the step is a 20th of the carrier period. In the CI run of commit c384f8e a tt run at 30 pH had 101,388 points (lower band) or 111,467 (upper) and took 218 and 240 CPU seconds, with eight runs at once.

**A 20th of the period against a 25th.** At tt the 20th gave the same code and cycles as the 25th in both bands, with the gain at rf_out 0.005 dB (lower band) and 0.023 dB (upper band) higher (calibrate bench, tt, lret 30 pH, `--at period_points=20` and `25`).

**Gain at rf_out 0.27 dB above the sp gain.** At lret 60 pH the lower band's gain at rf_out read 16.575 dB against 16.309 dB in sp. The trapezoidal rule at a fixed step h answers a tone f as the circuit would at (2/h) tan(pi f h), 0.8% high at a 20th of the period, and the sp gain of code 2 at 25.71 GHz is 16.521 dB. The search deck now pre-warps its source for the fixed step, so that the circuit responds as at the band tone. The same run then read 0.004 dB of difference (calibrate bench, tt, lret 60 pH). From zero supplies the truncation error sets the step, so that run keeps the tone as it is.

**Operating point of the sp deck failing at ss_cold.** In the first clean-clone CI run of this cut every ss_cold calibrate run stopped in its sp deck, with "Timestep too small" at the core bias's xqa after gmin and source stepping. The sp deck held the logic lines as after done, with reset low, which leaves the preamplifier's stored-offset nodes with no DC path, and at ss_cold the off switches leak too little to define them. The sp deck now holds the compare path in reset, which gives the same S21 for every code to the printed digit (ss_cold, lower band, 30 pH).

**Old search in a new run.** A run once chose its code with a search compiled from an older rtl/cal_search.sv, because build/cosim/cal_search.vvp was not rebuilt. calibrate.py now refuses a vvp older than any file in rtl/.

**Logic lines wrong at the operating point.** d_cosim presents zeros at the operating point, so the drivers, which take most lines inverted, would have set code 7, strobe high and both reset phases on. The search and modes decks set every driver output to its reset level there with .ic.

**Reset released before the search.** reset_x was high only in the reset state, so x and hold floated for a cycle while a band waited for its search. reset_x is now also high while the band on the pin is not calibrated.

**VBIC warning at every operating point.** Every run's log starts with "The temperature limiting function received NaN". The kit's HBT with self-heating gives it whenever a device is evaluated at exactly zero bias, which every operating point does at its first iteration. A one-HBT deck shows it with the base fed through a resistor and not with the base on a source. Gmin stepping then completes and the solution is unaffected, so nothing in the circuit or the decks was changed.

**Run cost not printed.** ngspice's `rusage` output does not reach the run log that signoff reads. The decks call benches/cpu_seconds.sh, which prints the CPU seconds of the calling ngspice from /proc, and calibrate.py prints its children's CPU time. tests/run checks the script against the time that the shell measures.

**Band return test that could not tell the bands apart.** At tt both bands stored code 2. The modes deck now uses tones of 25 and 28.5 GHz, changes band during the first search, and stores code 3 in the lower band and 0 in the upper (modes bench, tt, before the last retune of the tank).

**A 16th of the period.** With the tone check a search runs 52 or 57 cycles instead of 48, so the search deck now stops 2.2 ns after done rises (ngspice's stop when, then resume) and steps at a 16th of the carrier period with the source pre-warped. At tt against a 20th it chose the same code 3 in the upper band, read 13.297 against 13.304 dB at rf_out, took 96,477 against 120,470 points and 325 against 411 CPU seconds. The lower band at a 16th read 0.0099 dB from its sp gain (calibrate bench, tt, 30 pH, `--at period_points=16`). The modes deck steps at a 16th as well.

**Whole run over its CPU limit.** The clean-clone CI run of commit 03c7ebd printed 22,354 CPU seconds for the rows of signoff/lna.toml alone, against a limit of 11,500 for the whole run with its faults: 25 calibrate runs 11,928 (376 to 846 s each), model 2,706, offset 2,678 (60 samples), stress 1,567, detector 1,413 and modes 1,285. Alone on this machine the tt calibrate run of the upper band at 30 pH then took 240.4 CPU seconds, less than the least of those 25, and eight copies of one deck run at once took the same CPU time as one, so much of that sum came from other load on the machine during that run, which was not recorded. The rest came from the new rows (offset samples at two corners, the stress bench's power search) and the inverted ring line's fault, which reran the model bench at every corner. A profile of the calibrate run (perf, 40 ns of the tt search) put 73% of the time in loading the matrix, most of it in the PSP model's evaluation, and 17% in factoring it, at 3.3 Newton iterations a time point. These were changed, each checked on one bench at one corner on this machine:
- The search and modes decks step at a 12th of the carrier period with the source pre-warped. The tt calibrate run of the upper band at 30 pH took 190.8 against 240.4 CPU seconds, chose the same code after the same 52.0 cycles, and read 13.306 dB at rf_out against 13.272 dB, 0.031 dB from the sp gain; the lower band at 60 pH read 0.019 dB from its sp gain (calibrate bench, tt, `--at period_points=12`). A 10th took 192.2 CPU seconds, since the longer steps took more iterations, and was not kept. The modes bench at tt, with both tones pre-warped, met its three rows in 554.8 CPU seconds.
- The detector bench steps at a 12th of the 28 GHz period: 120.9 against 180.6 CPU seconds at ss_hot with the same slope (see the bench's comment).
- The stress bench ran at the default reltol of 1e-3: 139.6 against 201.9 CPU seconds at ss_hot, the worst peak 0.2 mV lower. In the clean-clone CI run of commit 8bb1476 it then stopped at tt, 6 ns into its first run, on a time step too small (1.96e-24 s) in the detector's HBT, and the lv_stress row gave no value there. The bench is back at 1e-4, and at tt it then read 0.825 V (`signoff sim signoff/lna.toml stress --corner tt`).
- The offset bench runs gear at the default reltol: 14.1 against 24.4 CPU seconds a sample, with the thresholds of two samples at tt within 0.02 mV. The resolve time read 0.2 ns early there, so the model bench runs its offset deck at 1e-4.
- The inverted ring line's fault is aimed at the no-tone row (see the entry on the model's fault).
The default reltol did not speed the detector bench (176.1 against 180.6 s) or the startup bench (42.5 against 41.2 s), and neither was changed. KLU failed the calibrate deck's operating point on a singular matrix at a PSP noise node. A looser reltol in the calibrate deck saved 8% at 2e-3, a tolerance of 2.4 mV on vdd_lo, and was not used.

**Second start-up begun from the settled solution.** In the clean-clone CI run of commit 8bb1476 the copy with the short cascode base resistor read vce_max 1.65 to 1.68 V at every corner, but at ss_hot and 2.625 V the startup bench's second start-up, into the state with every line flipped, failed its operating point (gmin and source stepping failed, then "Transient op failed, timestep too small"). signoff counts a row with a failed run as not measured, so the fault was not caught. The first start-up solved from the .nodeset guess of the entry "Planted fault not caught at ss_hot", while the second began from the settled run's last solution at full supplies. The bench now resets the circuit before the second start-up, so both begin alike. The patched copy then read vce_max 1.679 V at ss_hot, a miss, and the clean bench read the same lv_dc (0.766905 V, xcore.xbias.xmp1 drain-source, in both states) and vce_max (1.3879 V) as in that CI run (`signoff sim signoff/lna.toml startup --corner ss_hot --at vdd=2.625`, 17 to 22 CPU seconds each).

**Band change read before the output delay.** With the search's outputs delayed by 0.95 ns the modes deck read done 1 ns after the band pin moved, before done had fallen, and band_change read 0 (modes bench, tt). done is now read 2 ns after the pin.

**Stress search lost between runs.** The first cut of the stress bench's power search kept its state in vectors, which destroy removes with each run's plot, so every run after the first read band 0 code 0 with no power. The state is now kept in shell variables. The worst state at -20 dBm is raised by secant steps to 1.2 V. At tt that is the lower band at code 2, which reaches 1.2 V at -13.25 dBm (stress bench, tt).

## Model, logic and flow

**Model bench over its CPU budget.** The first cut of the model bench swept S21 in 100 MHz steps, stepped the power sweep at 5 ns and ran the offset bench's full ramps, and took up to 374 CPU seconds at ff_cold against a budget of 350 (`signoff sim signoff/lna.toml model`, four corners). S21 is now swept in 200 MHz steps, the power sweep takes 16 points a carrier period, and the offset deck runs plus and minus 4 mV ramps with 10 ns of droop. Against the longer version at ff_cold the input P1dB moved by about 0.1 dB and the detector's time constant by about 7%, and the four corners then took 255 to 306 CPU seconds.

**Model parameters set during a run have no effect.** lna_rf and lna_detector recompute when their inputs change, so a parameter that a testbench sets through the hierarchy takes effect only at the next change of band, code, frequency or power. The logic bench sets each case's parameters with the tone off and then turns the tone on.

**Negative slack in the flow.** The first routed run of the search missed setup by 0.064 ns at the slow corner on strobe and hold by 0.019 ns at the fast corner from better into the first vote (flow bench, `signoff sim signoff/lna.toml flow`). strobe and check now leave from falling-edge flops, strobe within 1 ns of the clock pin's falling edge, and better must reach the port within 2.8 ns of that edge, which leaves the comparator and its driver 1.8 ns in the constraints; the other lines leave within 2 ns of the edge that launches them. better falls only after strobe leaves at the capture edge, so its least delay is 0.3 ns after that edge. The routed block meets these with 0.125 ns of setup slack at the slow corner and 0.137 ns of hold slack at the fast, and strobe leaves 0.875 ns after the edge at the slow corner and 0.367 ns at the fast (flow bench, this machine).

**Comparator time in the flow's budget.** With strobe raised at the rising edge, the offset bench's resolve time at the decision nearest the threshold read 1.14 to 2.04 ns at tt and 1.48 to 2.07 ns at ss_hot over 30 samples, more than the 0.8 ns that the constraints gave and the about 1 ns that the routed block left. With strobe raised at the falling edge the constraints give 1.8 ns and the routed block about 3.1 ns, and at ss_cold the slowest of 30 samples resolved in 2.0 ns. A decision still unresolved at the capture, one nearer the threshold than any of these, reads as not better, and the offset bench runs with the routed delay, so the take threshold row counts it. The model's decision time is the offset bench's resolve time from strobe at the comparator, while the model's strobe has no delay, so the model gives its comparator up to 1 ns more than the transistors have.

**A model fault that stopped the bench.** The first model fault tried was a side select that read the latch outputs the wrong way round (ip/comparator.spice), which inverts every decision. The model bench stopped on it before printing any figure, because its offset deck found 8 polarity errors (`signoff sim signoff/lna.toml model --corner tt` on the patched copy). That is a refusal, not a figure of the model moving, so the planted fault is now a slip at the top level that feeds the ring driver from the logic's true ring line instead of its inverse. The model's blocks are driven by their own decks and do not see it. On the patched copy at tt the transistors' calibration of the upper band ran on the open ring and read 17.74 dB at 28 GHz against the model's 13.26 dB, so model.gain_error_db read 4.48 dB against its limit of 1 dB (same command, 317 CPU seconds). That check reran the model bench at every corner, about 1,000 CPU seconds a CI run. The no-tone bench now also reads the bank's gates and the ring gate after its search, where code 0 and the band pin's tank must be applied, and the fault is aimed at the no-tone row: on the patched copy the ring gate read 0.07 uV against 1.2 V on the clean one, and no_tone_failed read 0 (`signoff sim signoff/lna.toml no_tone --corner tt`, 22.4 CPU seconds).

**A test model that never took codes 1 and 2.** The search smoke test's compare model computed the difference of trial and peak as unsigned, so every code below the peak read about -9e18. Codes 1 and 2 were never taken, and the old test passed by chance. The difference is now signed.

**A flat bank reads as no tone.** The logic bench's case of a response flat over the whole bank expected code 0 stored. A bank flat everywhere cannot be told from a missing tone, so that case now expects cal_fail, and a new case with codes 0 to 6 flat and code 7 lower expects code 0.

## Records outside CI

**Detector slope with mismatch.** `make detector-mismatch` on commit 8b1d9ba (ss_hot, 30 fixed seeds, the drawn blocks extracted) read the upper band's slope at a mean of 27.87 mV/dB with a sigma of 1.81 (6.5% of the mean) and a least sample of 23.72, and the lower band's at 29.49 with a sigma of 1.87 and a least sample of 25.00, against 28.73 and 30.57 without mismatch. The mean less three sigma is 22.4 mV/dB in the upper band, above the specification's 20. The least det_vce_min was 0.734 V and the largest settling error 6 ns after a code step 2.18 mV. The 30 samples printed 3,070 CPU seconds (82 to 124 each) and took 10.2 minutes of wall time on 8 cores beside the two records below.

**Calibration with mismatch at ss_hot.** `make calibrate-mismatch CORNER=ss_hot` on commit 8b1d9ba (upper band, 30 pH, five fixed seeds, the drawn blocks extracted) chose code 1, the best code, for every seed, so cal_error was 0 dB for each of the five, with no miss. The calibrated gain at rf_out was 11.15, 11.29, 11.01, 10.80 and 11.21 dB (11.28 dB without mismatch), code 2 lay 0.06 to 0.10 dB and code 0 0.28 dB under code 1 in each, and each run took 154 to 162 CPU seconds.

**Calibration at the slowest clock, hot.** `make calibrate CORNER=ss_hot CLOCK=100meg` on commit 8b1d9ba (upper band, 30 pH), where the hold capacitor droops most, reached done 51.3 cycles after rst_n, chose code 1, the best code (cal_error 0 dB), and read 11.28 dB at rf_out, 0.079 dB from the chosen code's sp gain, the same as at 249.7 MHz. It took 174,960 points and 334 CPU seconds, cal_fail stayed low, and its logs hold no time-step failure and no d_cosim message.

The records below are earlier ones, of commit c384f8e at tt.

**Calibration with mismatch.** `make calibrate-mismatch` on commit c384f8e (tt, upper band, 30 pH, five fixed seeds, the drawn blocks extracted) chose code 3, the best code, for every seed, so cal_error was 0 dB for each of the five. The best code's S21 was 12.95, 13.21, 12.64, 13.36 and 12.83 dB, and each run took 219 to 259 CPU seconds.

**Calibration at the slowest clock.** An earlier cut's 100 MHz run reached done and then stopped with "Timestep too small" in the detector's HBT, after fifty d_cosim messages that XSPICE time is behind vtime. Those messages come when ngspice rejects a time step after the co-simulation has already run to its end, which Icarus cannot undo. The failing device was the square-law detector's HBT, whose collector the review found driven down to 0.18 to 0.25 V near the tone. The cause was not traced further in that detector, which has since been replaced. With the rectifier that replaced it, `make calibrate CLOCK=100meg` on commit c384f8e (tt, upper band, 30 pH) reached done 47.2 cycles after rst_n, chose code 3, the best code, with 13.30 dB at rf_out against 13.28 dB in sp, in 272,420 points and 542 CPU seconds, and its log holds no time-step failure and no d_cosim message. The VBIC warning at the first operating point stays, as in every run.

**Crossings.** `make crossings` on commit d731907 ran each block's shortest bench at corners that the specification does not list: slow and cold (ss, -20 C, 2.375 V), fast and hot on the low supply (ff, 85 C, 2.375 V, vdd_lo 1.14 V), and passives against transistors (ss with best-case res, cap and hbt, ff with worst-case), beside tt. The worst figure of each row at each corner is below. Every row is met at every corner. signoff runs the offset samples at the typical corner only, so the offset crossings rest on the tt figure. The configuration ends SIGNOFF FAIL because its kind expects every block drawn, and the detector, bias and compare path are still schematics.

| Row | tt | slow_cold | fast_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|
| nf (dB) | 2.65 | 2.33 | 3.10 | 2.32 | 3.06 |
| s11 (dB) | -10.6 | -10.1 | -10.5 | -9.77 | -9.48 |
| k_min | 3.63 | 3.42 | 3.92 | 3.81 | 3.65 |
| best code, both bands, 30 pH | 3 | 3 | 3 | 4 | 2 |
| lv_stress (V) | 0.829 | 0.807 | 0.775 | 0.910 | 0.753 |
| startup (ns) | 152 | 138 | 180 | 139 | 167 |
| slope (mV/dB) | 41.4 | 39.4 | 29.1 | 55.4 | 29.1 |
| det_vce_min (V) | 0.776 | 0.801 | 0.712 | 0.779 | 0.776 |
| offset sigma (mV, 30 samples) | 1.06 | | | | |

## Whole run

The clean-clone CI run of commit 678e826 (`.ci/run` with an empty HOME on an 8-core machine, 2026-12-24, nothing else running) ended SIGNOFF PASS for signoff/lna.toml, with every row met at every corner, its three planted faults caught and signoff/pending empty, and SIGNOFF PASS for the three drawn blocks. The whole `.ci/run` took 966 s of wall time (16.1 minutes, against the 30-minute aim), of which signoff/lna.toml's rows took 892 s and its faults 48 s. The runs of signoff/lna.toml printed 6,106 CPU seconds, and those of the drawn blocks 2.8 more, 6,109 in all against the limit of 11,500:

| Runs | Count | CPU s | Each | Points each |
|---|---|---|---|---|
| calibrate from the operating point | 24 | 3,020 | 108 to 145 | 66,194 to 66,243 (lower band), 72,593 to 72,603 (upper) |
| calibrate from zero supplies | 1 | 311 | 311 | 135,161 |
| model | 4 | 728 | 171 to 199 | |
| offset (30 samples at tt and at ss_hot) | 60 | 517 | about 8.6 | |
| stress | 4 | 508 | 115 to 139 | |
| modes | 1 | 345 | 345 | 203,115 |
| detector | 4 | 307 | 72 to 85 | |
| startup (nominal and 2.625 V) | 8 | 154 | 18 to 20 | |
| flow | 1 | 80 | 80 | |
| sparams | 4 | 13 | 2 to 4 | |
| no_tone | 1 | 12 | 12 | 8,022 |
| noise | 4 | 7 | 1 to 2 | |
| logic | 1 | 1 | 1 | |
| faults: startup four times, no_tone once, logic once | 6 | 103 | | |

Only the calibrate, modes and no-tone decks print their transient points; the others print CPU seconds alone. The run before it, of commit 8bb1476, failed the lv_stress row at tt and the short cascode resistor's fault (entries above), and printed 6,404 CPU seconds with the stress bench at the default reltol.

The earlier record below is of commit 908995d.

The clean-clone CI run of commit 908995d (`.ci/run` with an empty HOME on an 8-core machine, 2026-12-23) ended SIGNOFF PASS for signoff/lna.toml and for the three drawn blocks, with signoff/pending empty. The whole `.ci/run` took about 37 minutes of wall time, of which signoff/lna.toml took 2,197 s (1,667 s for its rows and 530 s for the three planted faults), while `make figures` shared the machine on one or two cores. The runs of signoff/lna.toml printed 9,898 CPU seconds: 25 calibrate runs 5,990 (196 to 320 s each), detector 1,222, model 1,091 (260 to 287 s a corner), modes 533, offset 498, stress 393, flow 101, startup 49, sparams 13 and noise 6. The faults' reruns printed 1,059 more (the model bench four times under the inverted ring line, 254 to 267 s each, and the startup bench four times), 10,957 in all. The logic bench printed no CPU time in that run; it now prints its own (about 1 s, checked against the time that the shell measures in `make test`).

The earlier record below is of commit c384f8e, before the model, the logic bench and the flow.

The clean-clone CI run of commit c384f8e (`.ci/run` with an empty HOME on an 8-core machine) ended SIGNOFF OPEN for signoff/lna.toml, with only the model, logic and flow rows open, and SIGNOFF PASS for the three drawn blocks. It took 1,666 s of wall time (27.8 minutes), while the five mismatch runs and the 100 MHz run above shared the machine for about its first quarter of an hour. The runs of signoff/lna.toml printed 8,226 CPU seconds in all: 25 calibrate runs 5,452 (191 to 240 s each from the operating point, 326 s from zero supplies), modes 527, offset 541 (30 samples), detector 1,260, stress 391, startup 49 and noise 6. The sparams bench printed no CPU time in that run (about 3 s a corner in a later `signoff sim`), and the planted fault's reruns of the startup bench are not in the sum.

| Row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| cal_gain (dB, both bands, 30 pH) | 13.31 | 12.32 | 11.23 | 15.00 |
| cal_error (dB, 0 and 60 pH) | 0.025 | 0 | 0 | 0 |
| best code, least and most | 2, 4 | 1, 3 | 1, 3 | 3, 6 |
| gain_agreement (dB) | 0.046 | 0.074 | 0.108 | 0.032 |
| cal_cycles | 47.8 | 47.8 | 47.8 | 47.8 |
| nf (dB) | 2.65 | 2.69 | 3.59 | 2.02 |
| s11 (dB) | -10.57 | -9.64 | -9.04 | -9.32 |
| k_min | 3.64 | 3.46 | 4.00 | 3.50 |
| lv_stress (V) | 0.829 | 0.731 | 0.701 | 0.979 |
| startup (ns) | 152 | 154 | 202 | 93 |
| vce_max (V, at 2.625 V) | 1.325 | 1.355 | 1.394 | 1.386 |
| slope (mV/dB) | 41.4 | 28.0 | 21.3 | 61.1 |
| det_vce_min (V) | 0.777 | 0.822 | 0.710 | 0.830 |

main_tt (13.31 dB), supply (6.55 mA), power_up_error (0 dB), offset (1.06 mV sigma over 30 samples) and the modes rows are judged at tt only, and all are met. Every figure comes from the schematic with the cascode pair, the ring switch and the capacitor bank extracted.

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

## Layout

**Transistor bars in the wrong place.** The multi-finger NMOS helper took the largest Activ shape of the kit's nmos PCell as its active area. At 3.5 um fingers that shape is a 0.3 um square, so every bar was placed off the device. It now takes the union of the Activ shapes.

**Feed resistor in the next bit.** The unit was drawn narrower than its devices, so the last unit's drain feed sat inside the next bit's resistor column, where its via met the next bit's lines (M2.b) and LVS split the bias nets. The unit width now covers its feeds.

**One device a finger.** Magic extracts one MOS for every finger, 140 for the bank and 56 for the ring switch, which multiplies the model evaluations of every transient point. layout/merge_fingers.py joins parallel fingers into one device with their width, junction areas and perimeters summed, tests/test_merge_fingers.py checks it, and signoff judges the joined netlist against the schematic and against Magic's capacitance through the `extracted` key.

## Detector

**Detector out of range near the tone.** The square-law device's collector fell to 0.25 V at tt and 0.18 V at ff_cold in the lower band at -34 dBm, below the 0.6 V floor of every HBT. A square law cannot give 20 mV/dB and keep that headroom from vdd_lo. The detector is now an HBT rectifier with 1 kohm and a capacitor on its emitter, its collector held near 1.1 V by an NMOS cascode, and its current folded down through a PMOS mirror and an output mirror into the load. The output mirror is switched with the band (the ring gate), so the lower band's stronger swing does not need a switched tap. A row of the project's own (det_vce_min) holds every detector HBT at 0.6 V or more at the tone plus 6 dB.

**Slope under 20 mV/dB after the tank was retuned.** With the load at 180 pH and a coupling of 0.37, the lower band at ss_hot read 17.4 mV/dB and the upper band 19.7 mV/dB (detector bench, every corner). The output mirror went from 6 to 8 in the lower band and from 22 to 26 in the upper. The upper band then gained only 1%, because its output sat near 0.36 V at ss_hot and compressed, so the sink and output devices were doubled in width at the same ratio. The slope at ss_hot is now 21.3 mV/dB in the upper band and 23.0 mV/dB in the lower (detector bench, every corner).

## Compare path

**Polarity check reading four errors.** In ngspice's control language `let seen = b_read > vh` redirects the output to a file named vh instead of comparing, and `vector(4)` holds 0 to 3 rather than zeros. The comparator's sign was right. The bench now uses gt, lt and ne and sets each expected value.

**Offset sigma of 4.3 to 5.7 mV.** The exchanged strobes reject a better code whose gain is within the offset, so with a 3-sigma part the search error could exceed 0.5 dB. The preamplifier moved into the front end, where its offset is stored on two 150 fF capacitors while reset_x or sample is high, the two moments when x and hold are equal. The comparator keeps its StrongARM, and one OAI22 gate now picks the side by swap, so the compare path has 37 MOS instead of 62.

**Held level lost at every exchange.** The old preamplifier's large input gates moved their charge, with Miller effect, between x and hold at each exchange, which pulled them together by about 30% of their difference per code at tt. The old offset bench sampled in every slot and hid it. The new preamplifier is small and neutralised by about 5 fF from each gate to the opposite drain, which leaves about 1% a code at tt.

**Hold capacitor on the wrong rail.** The hold capacitor's bottom plate returned to gnd while the detector filter returns to vdd_lo, so a step on vdd_lo moved x and not hold. It now returns to vdd_lo.

## Calibration run

**AC after the search impossible.** ngspice reinitialises every XSPICE instance for a new analysis, and the d_cosim instance cannot restart its Icarus simulation ("This VVP simulation has already run"). The calibrate bench is therefore a command (benches/calibrate.py) that runs two decks through the same header and netlist: the search on the whole circuit, and an sp deck of the analog part with the logic lines held at their levels after done, which gives the S21 of every code at the band tone.

**Calibrate run too slow for CI.** From zero supplies with rst_n 300 ns after the rails, a tt run of the upper band had 492,760 points and took 1,225 CPU seconds, and a clean-clone CI run of that design took 102 minutes on 8 cores. The search deck now starts from the operating point with the tone on and releases rst_n 3 ns in, the search takes 6 cycles a code with a two-cycle reset (about 48 cycles from rst_n to done), every switch line passes one inverter from the logic's own inverse, and the step is a 20th of the carrier period. A tt run now has 103,590 points (lower band) or 113,890 (upper) and took 260 and 265 CPU seconds with eight runs at once (calibrate bench, tt, lret 30 pH, extracted core).

**A 20th of the period against a 25th.** At tt the 20th gave the same code and cycles as the 25th in both bands, with the gain at rf_out 0.005 dB (lower band) and 0.023 dB (upper band) higher (calibrate bench, tt, lret 30 pH, `--at period_points=20` and `25`).

**Gain at rf_out 0.27 dB above the sp gain.** At lret 60 pH the lower band's gain at rf_out read 16.575 dB against 16.309 dB in sp. The trapezoidal rule at a fixed step h answers a tone f as the circuit would at (2/h) tan(pi f h), 0.8% high at a 20th of the period, and the sp gain of code 2 at 25.71 GHz is 16.521 dB. The search deck now pre-warps its source for the fixed step, so that the circuit responds as at the band tone. The same run then read 0.004 dB of difference (calibrate bench, tt, lret 60 pH). From zero supplies the truncation error sets the step, so that run keeps the tone as it is.

**Old search in a new run.** A run once chose its code with a search compiled from an older rtl/cal_search.sv, because build/cosim/cal_search.vvp was not rebuilt. calibrate.py now refuses a vvp older than any file in rtl/.

**Logic lines wrong at the operating point.** d_cosim presents zeros at the operating point, so the drivers, which take most lines inverted, would have set code 7, strobe high and both reset phases on. The search and modes decks set every driver output to its reset level there with .ic.

**Reset released before the search.** reset_x was high only in the reset state, so x and hold floated for a cycle while a band waited for its search. reset_x is now also high while the band on the pin is not calibrated.

**VBIC warning at every operating point.** Every run's log starts with "The temperature limiting function received NaN". The kit's HBT with self-heating gives it whenever a device is evaluated at exactly zero bias, which every operating point does at its first iteration. A one-HBT deck shows it with the base fed through a resistor and not with the base on a source. Gmin stepping then completes and the solution is unaffected, so nothing in the circuit or the decks was changed.

**Run cost not printed.** ngspice's `rusage` output does not reach the run log that signoff reads. The decks call benches/cpu_seconds.sh, which prints the CPU seconds of the calling ngspice from /proc, and calibrate.py prints its children's CPU time. tests/run checks the script against the time that the shell measures.

**Band return test that could not tell the bands apart.** At tt both bands stored code 2. The modes deck now uses tones of 25 and 28.5 GHz, changes band during the first search, and stores code 3 in the lower band and 0 in the upper (modes bench, tt, before the last retune of the tank).

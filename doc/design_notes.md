# Design notes

These notes keep each design failure met while the first cut of the IP was built, with its cause and its fix, and the cost of the long runs. Every figure here comes from the schematic (no block is drawn yet) and names the run that made it.

## RF core

**Noise figure 5.4 dB at tt and 6.8 dB at ss_hot.** The base stopper and the cascode base resistor were drawn as rppd 0.5 um wide, which is about 200 ohm um, so the 5 ohm stopper was 50 ohm in series with the input. Widening the stopper to 40 um and the Q2 base resistor to 10 um brought the noise figure to 2.6 dB at tt (noise bench, `signoff sim signoff/lna.toml noise --corner tt`).

**S11 of -2.3 dB.** Q1 at Nx 4 was too capacitive at its input and Le too large for a 50 ohm real part. Q1 went to Nx 10 with Lb 420 pH and Le 30 pH, which gave S11 of -8.7 dB or better at every corner (sparams bench).

**Bank switch stress of 1.42 V.** The collector swung about 1.9 V at -20 dBm in the lower band, where the gain reached 19.8 dB, and the drain-bulk junction clamps the low side, so a lower drain bias does not help. A 100 ohm rppd across the ring switch, a bank ratio near 1.7 and a 500 ohm rppd across the load coil lowered the gain to 12 to 14 dB and the stress to 1.16 V at worst (stress bench, every corner).

**Best code at the ends of the bank.** The corner spread of the resonance is about 2.5 codes each way, so the best upper-band code is 0 at ss_hot and 7 at ff_cold with lret 0, and lret moves the best code by one at most. The bank is small against the collector capacitance. This is still open: the bank needs larger steps with the load coil retuned (sparams bench, gain of every code printed per corner).

**Cascode base resistor without effect on K.** The 20 ohm resistor in series with Q2's base was sized to keep K above 1, but the sparams bench with the resistor removed gives K of 30 at tt, 28.6 at ss_hot and 32.5 at ff_cold, against 9.0 at tt with it, and S11 improves from -9.8 to -11.7 dB at tt. The resistor stays as margin for the drawn base wiring, and its comment no longer claims that K depends on it. Whether to remove it is left for the cascode layout, where the base wiring is known.

## Bias and start-up

**Q1 conducting with no bias.** While the PTAT cell was off, nothing pulled cas_base down, so it rose to vdd. Q1 then sat near 1.9 V of Vce, where avalanche at 85 C drives its own base and kept 1.6 mA flowing with the bias dead. An sg13_hv_nmos driven by the start-up node now holds cas_base low until the cell runs (startup bench, both the ramp and the held run).

**Start-up hidden by the supply ramp.** A ramp from zero couples enough charge into the PTAT loop to start it without the start-up branch. The startup bench therefore also starts with both supplies up and the bias held at its zero-current state, and reports the worse of the two start times. The held start takes 92 to 121 ns and the ramp 93 to 203 ns over the four corners (startup bench, schematic).

## Detector

**Slope of 12.8 mV/dB in the upper band.** With a 5 fF tap, 0.29 mA in the squaring device and a 4.3-square load, the upper band gave 12.8 mV/dB at tt against 20 required, and ss_hot was worse because it has about 3 dB less collector swing and a larger VT. At 0.29 mA the diffusion capacitance and base resistance also divided the base swing. The tap went to about 20 fF, which takes three quarters of the collector swing and adds about 2 fF to col, the translinear output device went from Nx 8 to Nx 3, which sets about 0.13 mA, and the load went to 10 squares with the first filter capacitor scaled to keep its time constant. The slope is now 25.5 mV/dB at worst (upper band, ss_hot) and 65 mV/dB in the upper band at tt (detector bench, every corner).

**Lower band saturates the detector near the calibration tone.** The lower band has about 3 dB more swing than the upper, and the square law doubles the spread in dB, so at -34 dBm the detector's collector falls to 0.46 V at ss_cold, 0.25 V at tt and 0.18 V at ff_cold, below the 0.6 V floor for HBTs. The slope at ff_cold in the lower band drops to 29.8 mV/dB but stays monotonic, so the search still ranks the codes. At -20 dBm the collector reaches 0.14 V at ss_cold. This is still open: a detector with a softer large-signal law (emitter degeneration or a current-limited pair) is needed.

## Compare path

**Polarity check reading four errors.** In ngspice's control language `let seen = b_read > vh` redirects the output to a file named vh instead of comparing, and `vector(4)` holds 0 to 3 rather than zeros. The comparator's sign was right. The bench now uses gt, lt and ne and sets each expected value.

**Offset sigma of 10 mV.** The StrongARM had latch devices of 0.5 um2 and no preamplifier, and ramps in both orders of the input exchange showed a comparator part of 6 to 10 mV at x. A resistor-loaded NMOS preamplifier (gain about 4.5) was added, with larger latch and input devices. The sigma over 30 samples is 4.55 mV at tt, 2.72 mV at ss_cold, 4.33 mV at ss_hot and 5.67 mV at ff_cold (offset bench, schematic). The preamplifier stays on after calibration (about 54 uA), because the comparator has no enable pin.

**Hold capacitor on the wrong rail.** The hold capacitor's bottom plate returned to gnd while the detector filter returns to vdd_lo, so a step on vdd_lo moved x and not hold. It now returns to vdd_lo.

## Calibration run

**AC after the search impossible.** The first calibrate bench ran an AC analysis of the forced-code copy after the transient. ngspice reinitialises every XSPICE instance for a new analysis, and the d_cosim instance cannot restart its Icarus simulation ("This VVP simulation has already run"), which voided the run. The copy now steps through the eight codes during the search, 40 ns each, with its own -35 dBm tone, and each code's gain is the amplitude at the tone over the last 20 carrier periods of its window, taken by quadrature integration. At -35 dBm the amplifier is far below compression, so this equals the small-signal gain within a few hundredths of a dB.

**Calibrate run too slow for CI.** With rst_n released 1 us after the rails and a step of at most 1.4 ps over the whole 1.56 us, one tt run did not finish in 30 CPU minutes (about 1.1 million points at 1.5 to 2.3 ms each, mostly in the PSP evaluation of the MOS devices). ngspice has no way to relax the step before the tone starts. The port rule was shortened to 400 ns after both rails reach 90%, which is about twice the slowest start time of the bias, a row of the project's own (reset_wait) holds the start time within 300 ns, the rails ramp in 50 ns, the tone starts 20 ns before rst_n and the run ends 85 cycles after rst_n. One tt run of the upper band now has 573,885 points and took 21.6 CPU minutes on a machine loaded by seven other simulations, or about 15 minutes alone (calibrate bench, tt, band 1, lret 30 pH, schematic).

**Calibrate rows without lret left undefined.** The rows main_tt, cal_gain, cal_cycles and supply set only band, so their runs had no value for lret and ngspice stopped on an undefined parameter. The whole signoff run in CI on a clean clone of commit 16ae418 therefore ended SIGNOFF FAIL after 5306 s (88 minutes on 8 cores), with those four rows unmeasured and every other measured row met. The calibrate bench now holds defaults (band 1, lret 30 pH), which signoff's own parameters override. In that run each calibrate run took 1370 to 1770 CPU seconds, about 30 minutes of wall time with eight at once.

**Calibrate run cut again.** The port rule was cut to 300 ns after the rails, about 1.5 times the slowest start (202 ns at ss_hot), with reset_wait tightened to 250 ns, the run now ends at 700 ns, and the step limit follows the band's carrier (1.57 ps at 25.5 GHz, 1.43 ps at 28 GHz). At that timing a tt run of the upper band has 492,760 points, took 1225 CPU seconds and chose code 2, the best code, at 12.17 dB, and a tt run of the lower band has 448,660 points, took 1142 CPU seconds and chose code 2, the best code, at 13.81 dB, each beside the CI run (calibrate bench, tt, lret 30 pH, schematic). No whole signoff run of this timing was made before landing.

**Run cost not printed.** ngspice's `rusage` output does not reach the run log that signoff reads. The bench calls benches/cpu_seconds.sh, which prints the CPU seconds of the calling ngspice from /proc, and tests/run checks it against the time the shell measures.

**Step control against trtol 1.** The same tt run of the upper band with xtrtol left unset, so that ngspice cuts trtol to 1 for the XSPICE devices, gave the same chosen code (2), cal_gain_db of 12.166 dB, cal_cycles of 80.94, supply_ma of 6.043 mA and every forced-code gain to the printed digit, with 573,888 points against 573,885 and 1345 CPU seconds. The 1.4 ps limit on the step, not the truncation error, sets the step here (calibrate bench, tt, band 1, lret 30 pH, schematic, run outside CI).

**Band return test that cannot tell the bands apart at tt.** The modes bench at tt calibrates band 0 to code 2, band 1 to code 2 as well, and the return to band 0 applies code 2 with done high and no strobe or sample (band0_restored = 1, modes bench, tt, schematic). Because both bands store the same code at tt, the run would also pass if the logic kept band 1's code on the return. The logic smoke test in make test covers that case with distinct codes (3 and 5), but the transistor-level run does not. This is still open: the modes bench needs a tone offset or a lret value at which the two bands store different codes.

## Rows at each corner

The table gives each row's worst figure at each corner from the whole signoff run in CI on a clean clone of commit 16ae418 (schematic), which releases rst_n 400 ns after the rails. Every row measured here is met at every corner. The rows with no bench yet (model_gain, logic_bench, logic_reset and the three flow rows) are missed by construction and stand in signoff/pending.

| Row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| cal_gain (dB, both bands, lret 0 and 60 pH) | 12.15 | 11.52 | 10.56 | 13.31 |
| cal_error (dB, lret 0 and 60 pH) | 0 | 0.061 | 0.132 | 0 |
| cal_cycles | 80.9 | 80.9 | 80.9 | 80.9 |
| nf (dB) | 2.61 | 2.63 | 3.50 | 2.00 |
| s11 (dB) | -9.86 | -9.84 | -9.27 | -8.73 |
| k_min | 9.46 | 9.27 | 10.28 | 8.59 |
| lv_stress (V) | 1.140 | 1.181 | 1.116 | 1.119 |
| startup (ns) | 153 | 153 | 202 | 93 |
| vce_max (V, at 2.625 V) | 1.325 | 1.355 | 1.383 | 1.386 |
| slope (mV/dB) | 65.3 | 46.0 | 25.5 | 29.8 |

main_tt (12.17 dB at lret 30 pH, from a `signoff sim` run at tt), supply (6.04 mA), band_return (met, from a `signoff sim` run of the modes bench) and offset (4.55 mV sigma over 30 samples, mean -0.2 mV) are judged at tt only.

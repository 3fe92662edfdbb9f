# coarse-band-lna

coarse-band-lna is a self-calibrating, band-switched low-noise amplifier for the 24.25 to 29.5 GHz receive path of a 5G phased-array chip on IHP SG13G2, delivered as transistor-level IP. An npn13G2 cascode with inductive degeneration drives a 50 ohm load through a lumped output match. Its load coil is coupled to a ground-shield ring that an sg13_lv switch behind a series MIM opens (lower band, 24.25 to 27.5 GHz) or shorts (upper band, 26.5 to 29.5 GHz), and a 3-bit bank of seven unit branches (a cap_cmim over two stacked, biased switches) trims the resonance. At start-up an on-chip loop retunes the bank: an emitter-degenerated HBT rectifier on the collector, a sample-and-compare stage with an auto-zeroed preamplifier and a StrongARM comparator find the code of peak level at the band tone, and a SystemVerilog search keeps one code per band. After the sweep the search checks that the tone was there, by comparing the best level with each end of the bank less a step of about 16 mV that a switched MIM puts on x, and marks a band without a tone as failed instead of storing a code.

## Block diagram

```
  vdd ── load coil ~~ ring ── MIM ── ring switch
           │
  col ─────┼── 7 x (MIM ── stacked switches) ── lret ── gnd
   │       │
   │   Q2 cascode ── cas_base          bias: PTAT reference with start-up,
   │   Q1 core ── Lb ── rf_in          HBT mirror, beta helper
   │   Le ── gnd
   ├── output match ── rf_out
   └── MIM ── rectifier ── mirrors ── det ── MIM ── x ──┬── exchange ── preamplifier ── stored offset ── StrongARM ── better
                                         check ── MIM ──┤
                                                          └── hold switch ── hold ──┘
  clk, rst_n, band ──> cal_search ──> code[2:0], ring_on, reset_x, sample, swap, strobe, check, done, cal_fail
```

| Block | File |
|---|---|
| Cascode pair | ip/cascode.spice |
| Coils (ideal, stated Q) | ip/coils.spice |
| Ring switch | ip/ring_switch.spice |
| Capacitor bank | ip/cap_bank.spice |
| Bias with start-up | ip/bias.spice |
| Detector | ip/detector.spice |
| Compare front end and preamplifier | ip/sample_hold.spice |
| Comparator | ip/comparator.spice |
| Switch drivers | ip/drivers.spice |
| RF core (amplifier, bias, detector, bank) | ip/rf_core.spice |
| Top level | ip/lna_top.spice |
| Search logic | rtl/cal_search.sv, rtl/cal_search_cosim.sv |
| Real-number model | model/lna_model.sv, fitted by benches/model.py and model/fit.py |

## Results

The figures below come from one whole `signoff run signoff/lna.toml` in CI on a clean clone of commit 678e826 (2026-12-24, `.ci/run` with an empty HOME on an 8-core machine), which ended SIGNOFF PASS with every row met at every corner, its three planted faults caught and signoff/pending empty. The cascode pair, the ring switch and the capacitor bank are simulated from their extracted layout (capacitance only), and the bias, detector, compare path and drivers from their schematics. A figure is the worst over the four corners (tt, ss_cold at 2.375 V and -20 C, ss_hot at 2.375 V and 85 C, ff_cold at 2.625 V and -20 C) unless the row is judged at tt only.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Calibrated gain at 28 GHz, tt (main_tt) | at least 8 dB | 13.31 dB | tt, 30 pH | met |
| Calibrated gain, both bands (cal_gain) | at least 8 dB | 11.28 dB | ss_hot, upper band | met |
| Cycles from rst_n to done (cal_cycles) | at most 100 | 52.0 | every run | met |
| Calibration error, lret 0 and 60 pH (cal_error) | at most 0.5 dB | 0.009 dB | tt, upper band, 0 pH | met |
| Supply current after calibration (supply) | at most 10 mA | 6.78 mA | tt | met |
| Noise figure (nf) | at most 5.5 dB | 3.59 dB | ss_hot | met |
| Input reflection (s11) | at most -6 dB | -8.92 dB | ss_hot | met |
| Stability factor (k_min) | at least 1 | 3.95 | ss_cold | met |
| Switch stress at -20 dBm (lv_stress) | at most 1.2 V | 0.974 V | ff_cold | met |
| Start-up time (startup) | at most 1000 ns | 202 ns | ss_hot | met |
| Largest HBT Vce at 2.625 V (vce_max) | at most 1.5 V | 1.39 V | ss_hot | met |
| Detector slope (slope) | at least 20 mV/dB | 28.7 mV/dB | ss_hot, upper band | met |
| Offset sigma, 30 samples (offset) | at most 6 mV | 1.17 mV | tt | met |
| Model's calibrated gain against the transistors' at 28 GHz (model_gain) | at most 1 dB | 0.083 dB | ss_hot, model | met |
| Input P1dB at 28 GHz (p1db, stretch) | at least -20 dBm | -13.8 dBm | ss_cold, model | met |
| Failed checks of the search bench around the model (logic_bench) | 0 | 0 | Icarus | met |
| Outputs unknown after reset (logic_reset) | 0 | 0 | Icarus, RTL and a Yosys netlist | met |
| Routing and DRC violations of the search (flow_violations) | 0 | 0 | stock OpenROAD flow | met |
| Setup and hold slack, slow and fast corners, 5% derate (flow_setup, flow_hold) | at least 0 ns | 0.125 ns, 0.137 ns | slow, fast | met |

The project's own rows in the same run:

| Row | Bound | Worst | Status |
|---|---|---|---|
| Best code at the band tone, both bands, lret 0, 30 and 60 pH (best_code) | 1 to 6 | 1 (ss_cold, ss_hot) and 5 (ff_cold) | met |
| Gain at rf_out against the sp gain of the chosen code (gain_agreement) | at most 0.2 dB | 0.079 dB (ss_hot) | met |
| Calibration error of the search from zero supplies (power_up_error) | at most 0.5 dB | 0.034 dB (tt) | met |
| Least detector HBT Vce at the tone plus 6 dB (det_vce_min) | at least 0.6 V | 0.744 V (ss_hot) | met |
| Detector slope with margin (slope_margin) | at least 25 mV/dB | 28.7 mV/dB (ss_hot) | met |
| Take threshold, mean plus and minus 3 sigma of 30 samples at tt and ss_hot (take_threshold) | within 10 mV | -4.67 mV (ss_hot) | met |
| Largest sg13_lv terminal pair outside vdd_lo at 2.625 V (lv_dc) | at most 1.2 V | 0.820 V (ff_cold) | met |
| Routed clock-to-output of strobe, slow corner (strobe_delay) | at most 0.95 ns | 0.875 ns | met |
| Start time within the reset wait (reset_wait) | at most 250 ns | 202 ns (ss_hot) | met |
| Band change mid-search, distinct band codes, band return (modes) | met | met at tt | met |
| Search without a tone ends in cal_fail (no_tone) | met | met at tt | met |

The three planted faults of signoff/lna.toml were each caught in the same run: a short cascode base resistor (vce_max, 1.65 to 1.68 V at every corner), a code taken on one vote (logic_bench), and the ring line fed from the wrong polarity at the top level (no_tone, the ring gate read at the lower band's level). The drawn blocks' own configurations end SIGNOFF PASS in the same CI run: the cascode pair's gain into a fixed load, the ring switch's Ron times Coff and the bank's span, each with DRC and LVS. The whole run took 966 s of wall time and its runs printed 6,109 CPU seconds (design notes, Whole run).

## Use

You need the IHP SG13G2 kit under PDK_ROOT, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (for the search logic's flow), a Python with the klayout module as PYTHON_EXE (for the layout scripts), and the `signoff` command, which is the project's sign-off tool. Every make target first runs scripts/setup.sh, as CI does. It installs from Debian what is missing of make, git, python3, ngspice, Icarus Verilog and Yosys, installs numpy when python3 lacks it, and stops with a message when a tool that no package serves is missing.

Set up and run a calibration of the upper band at the typical corner:

```
make calibrate
```

Run the tests:

```
make test
```

`make bench NAME=sparams CORNER=ss_hot` runs any other bench at one corner, and `make signoff` runs every bench at every corner. Four records are made outside CI: `make calibrate CORNER=ss_hot CLOCK=100meg` calibrates at the slowest clock, `make calibrate-mismatch CORNER=ss_hot` calibrates five parts with mismatch (fixed seeds), `make detector-mismatch` runs the detector bench over 30 mismatch samples at ss_hot, and `make crossings` runs each block's shortest bench at corners that the specification does not list (crossings/lna_crossings.toml). A fifth record uses the real-number model: `make model-record CORNER=tt` fits the model at one corner and writes its gain against input power at 28 GHz (power_tt.csv) and the gain of every band state from 22 to 32 GHz (frequency_tt.csv) into build/model. `make model CORNER=ss_hot` runs the model bench alone. `make flow` takes the search logic through the stock OpenROAD flow, and `make figures` makes the datasheet's plots in doc/ (matplotlib, installed from PyPI into build/venv). The datasheet is doc/datasheet.md. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, where each unmet row stands with its measured worst value and its reason.

## Model

The real-number model (model/lna_model.sv) wraps the search logic with an RF path, a detector and a compare path whose parameters are fitted at each corner by the model bench. Every band state is one resonance, G(f) = Gpk / sqrt(1 + Q^2 (f/f0 - f0/f)^2), fitted to the sp gain from rf_in to rf_out within 3 dB of its peak. Compression is a Rapp curve fitted to a power sweep at 28 GHz in the upper band at the corner's best code, and the detector's level is fitted to the same sweep up to 6 dB above the band tone, the range that a search sees. Above it the model's detector is not held to the transistors'. The detector's time constant comes from its settling into the -35 dBm step, and the comparator's offset, reference and decision time from the offset bench without mismatch. The model then calibrates the upper band with the band tone and is compared with the transistors' calibration at the same corner (model_gain), and its input P1dB is read from a power sweep of the calibrated state (p1db).

## Ports

| Port | Domain | Function |
|---|---|---|
| rf_in, rf_out | 50 ohm | input and output |
| vdd | 2.375 to 2.625 V | core, bias, detector |
| vdd_lo | 1.14 to 1.26 V | compare front end, comparator, drivers, logic |
| band | vdd_lo | 0 lower band (ring open, 25.5 GHz tone), 1 upper band (ring shorted, 28 GHz tone) |
| clk | vdd_lo | calibration clock, 100 to 250 MHz |
| rst_n | vdd_lo | low clears both stored codes, rising edge starts a search |
| done, code[2:0] | vdd_lo | the applied band is calibrated, applied code |
| cal_fail | vdd_lo | the last search of the applied band found no tone; the band shows code 0 and is not searched again until rst_n |

Ramp vdd and vdd_lo together from zero, each at the same fraction of its final value, over 10 us or longer, with rst_n low. A faster ramp, or one rail ramped ahead of the other, can put more than 1.2 V across sg13_lv devices of the bias and the detector. rst_n must then stay low until the band tone (-35 dBm at 25.5 or 28 GHz) is present and at least 300 ns have passed since both rails reached their final value. The search needs the bias settled, because a gain that still rises during the search would favour the last codes. From a 200 ns ramp of both rails, the core current settles within 203 ns of both rails passing 90% at every corner, and the startup bench holds it within 250 ns as a row of its own (reset_wait). A change of band to a calibrated band applies its stored code at once, and a change to an uncalibrated band starts a search that needs that band's tone. A search without its tone ends with cal_fail high, done low and code 0, and every compare-path line then stays still.

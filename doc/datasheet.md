# coarse-band-lna datasheet

coarse-band-lna is a low-noise amplifier for the receive channel of a 5G millimetre-wave phased-array chip on IHP SG13G2. It covers 24.25 to 29.5 GHz in two bands and tunes itself at start-up. An inductively degenerated npn13G2 cascode drives a 50 ohm load through a lumped output match. Its load coil is coupled to a ground-shield ring, which an sg13_lv switch opens for the lower band (24.25 to 27.5 GHz) or shorts for the upper band (26.5 to 29.5 GHz). A 3-bit bank of cap_cmim branches on stacked sg13_lv switches trims the resonance within the band.

At start-up you apply a -35 dBm tone at the band's calibration frequency. An HBT rectifier on the collector reads the level, a sample-and-compare stage holds the best level found so far, and a synthesisable search steps the bank code and keeps the code of peak level. Each band keeps its own code until rst_n is asserted again.

The IP is delivered as transistor-level SPICE (ip/), the search as SystemVerilog (rtl/), a real-number model of the whole IP (model/), and klayout.db scripts for the drawn cells (layout/).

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
   └── MIM ── rectifier ── mirrors ── det ── MIM ── x ──┬── exchange ── preamplifier ── StrongARM ── better
                                         check ── MIM ──┤
                                                          └── hold switch ── hold ──┘
  clk, rst_n, band ──> cal_search ──> code[2:0], ring_on, reset_x, sample, swap, strobe, check, done, cal_fail
```

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| rf_in | input | 50 ohm | RF input, AC-coupled by a cap_cmim |
| rf_out | output | 50 ohm | RF output |
| vdd | supply | 2.375 to 2.625 V | amplifier, bias and detector |
| vdd_lo | supply | 1.14 to 1.26 V | compare path, switch drivers and search logic |
| gnd | supply | | ground, returned through the ground inductance (lret, 30 pH nominal) |
| band | input | vdd_lo | 0 selects the lower band (ring open), 1 the upper band (ring shorted) |
| clk | input | vdd_lo | calibration clock, 100 to 250 MHz |
| rst_n | input | vdd_lo | low clears both stored codes; the rising edge starts the search of the selected band |
| code[2:0] | output | vdd_lo | the bank code applied now |
| done | output | vdd_lo | high when the selected band is calibrated and its code is applied |
| cal_fail | output | vdd_lo | high when the last search of the selected band found no tone; the band then shows code 0 |

## Operating sequence

1. Ramp vdd and vdd_lo together from zero, each at the same fraction of its final value, over 10 us or longer, with rst_n low. A faster ramp, or one rail ramped ahead of the other, can put more than 1.2 V across sg13_lv devices of the bias and the detector. The bias starts by itself from zero at every corner.
2. Apply the band tone to rf_in from 50 ohm: -35 dBm at 25.5 GHz for the lower band or at 28 GHz for the upper band.
3. Hold rst_n low for at least 300 ns after both rails reach their final value and the tone is present. A search started earlier would see a gain that still rises. From the startup bench's 200 ns ramp of both rails, the core current settles within 203 ns of both rails passing 90% at every corner (startup and reset_wait rows).
4. Release rst_n with the clock running. The search steps codes 1 to 7 against a held reference, checks that the tone was present, and applies the best code. done then rises, 52 clock cycles after rst_n (208 ns at 250 MHz), or 57 when the check also reads code 0.
5. Remove the tone. The code stays applied, and the compare path is idle.

If the tone is missing, every code reads alike and the search cannot calibrate. It then ends with cal_fail high, done low and code 0 applied, stores nothing for that band, and leaves the compare path still. The band is not searched again until you assert rst_n, so apply the tone and release rst_n again.

To calibrate the other band, change band and apply that band's tone. A change to a band that is already calibrated applies its stored code at once, with done high and no clock edge needed. A change to an uncalibrated band starts its search, which needs its tone. A band change in the middle of a search drops that search and stores nothing, so the band that was left searches again when it is next selected.

The clock may run from 100 to 250 MHz. The upper limit is set by the search logic's timing (see Search logic). The slowest clock is 100 MHz, where the hold capacitor droops longest over a search: at ss_hot, where it droops most, a 100 MHz search of the upper band at 30 pH reached done after 51.3 cycles and chose the best code, with 0 dB calibration error and 11.28 dB at rf_out, as at 249.7 MHz (`make calibrate CORNER=ss_hot CLOCK=100meg` on commit 8b1d9ba, transistors with the drawn core extracted). A clock below 100 MHz was not simulated.

## Absolute maximum ratings

| Parameter | Max | Condition |
|---|---|---|
| RF input power at rf_in, continuous | -16 dBm | ff_cold, lower band, code 4 |

Above this power the worst band state drives a ring or bank switch to 1.2 V, the limit of its sg13_lv devices. The stress bench takes the state with the largest switch voltage at -20 dBm, each band at its own tone, and raises its input power by secant steps until that voltage reaches 1.2 V: -16.1 dBm at ff_cold (lower band, code 4), -13.1 dBm at tt (lower band, code 2), and about -10.4 and -9.1 dBm at ss_cold and ss_hot (lower band, code 1), where its three steps ended 31 and 27 mV short of 1.2 V (stress bench, the clean-clone CI run of commit 678e826, transistors with the drawn core extracted). No rating beyond the operating range is given for the supplies: vdd 2.375 to 2.625 V and vdd_lo 1.14 to 1.26 V, as the specification sets them, are the only supply conditions simulated.

## Electrical characteristics

Each row is held at every corner unless it names fewer. The four corners are tt (2.5 V, 1.2 V, 27 C), ss_cold (slow MOS, worst-case passives and HBT, 2.375 V, 1.14 V, -20 C), ss_hot (the same at 85 C) and ff_cold (fast, best-case, 2.625 V, 1.26 V, -20 C). The calibrate rows run at ground-return inductances of 0, 30 and 60 pH where they say so. Min and Max are over every corner and condition of the row, and Typ is the value at tt (a range where tt has several conditions, such as both bands). A figure from transistors with the drawn core extracted comes from ngspice with the cascode pair, the ring switch and the capacitor bank simulated from their extracted layout (capacitance only) and every other block from its schematic.

<!-- characteristics begin -->
<!-- generated by doc/figures/characteristics.py; do not edit by hand -->

From the clean-clone CI run of commit 678e826 on 2026-12-24 (`.ci/run` with an empty HOME, 8 cores), which ended SIGNOFF PASS.

| Row | Limit | Min | Typ (tt) | Max | Unit | From |
|---|---|---|---|---|---|---|
| Gain at 28 GHz after start-up calibration, whole circuit, typical corner (main_tt) | at least 8 | 13.3 | 13.3 | 13.3 | dB | transistors, drawn core extracted |
| Calibrated gain at the band tone, lower and upper band, nominal 30 pH ground return (cal_gain) | at least 8 | 11.3 | 13.3 to 16.7 | 18.5 | dB | transistors, drawn core extracted |
| Clock cycles from reset release to search done, each band, nominal 30 pH ground return (cal_cycles) | at most 100 | 52 | 52 | 52 | cycles | transistors, drawn core extracted |
| Best code's gain less calibrated gain at the band tone, each band, ground return 0 and 60 pH (cal_error) | at most 0.5 | 0 | 0 to 0.009 | 0.009 | dB | transistors, drawn core extracted |
| Total supply current of both rails after calibration, upper band, nominal 30 pH ground return (supply) | at most 10 | 6.78 | 6.78 | 6.78 | mA | transistors, drawn core extracted |
| Noise figure at 28 GHz, upper band, at the code of highest gain at 28 GHz (nf) | at most 5.5 | 2.03 | 2.67 | 3.59 | dB | transistors, drawn core extracted |
| Worst input reflection from 24.25 to 29.5 GHz, each band state and code (s11) | at most -6 | -10.1 | -10.1 | -8.92 | dB | transistors, drawn core extracted |
| Least stability factor K from 1 to 60 GHz, each band state and code (k_min) | at least 1 | 3.95 | 4.15 | 4.55 |  | transistors, drawn core extracted |
| Largest drain-source, drain-bulk and off-state drain-gate voltage of the ring and bank switches, -20 dBm tone, each band state and code (lv_stress) | at most 1.2 | 0.7 | 0.825 | 0.974 | V | transistors, drawn core extracted |
| Time from both supplies at 90% until the core current holds within 5% of its final value, starting from zero (startup) | at most 1000 | 121 | 170 | 202 | ns | transistors, drawn core extracted |
| Largest DC collector-emitter voltage of any HBT at the top supply (vce_max) | at most 1.5 | 1.33 | 1.33 | 1.39 | V | transistors, drawn core extracted |
| Detector output slope at the -35 dBm band tone, each band (slope) | at least 20 | 28.7 | 51.3 | 73 | mV/dB | transistors, drawn core extracted |
| Detector-plus-comparator offset sigma, untrimmed, referred to the detector output (offset) | at most 6 | 1.17 | 1.17 | 1.17 | mV | transistors, drawn core extracted |
| Model's calibrated gain at 28 GHz against the transistors' calibrated gain at 28 GHz (model_gain) | at most 1 | 0.0298 | 0.0298 | 0.0829 | dB | model fitted to transistors at each corner |
| Input 1 dB compression point at 28 GHz, from the model (p1db) | at least -20 (stretch) | -13.8 | -12.4 | -12.4 | dBm | model fitted to transistors at each corner |
| Failed checks of the self-checking search bench around the model (logic_bench) | at most 0 | 0 | 0 | 0 |  | RTL in Icarus |
| Outputs still unknown after reset in Icarus (logic_reset) | at most 0 | 0 | 0 | 0 |  | RTL in Icarus |
| Routing and DRC violations of the search logic after the stock OpenROAD flow (flow_violations) | at most 0 | 0 | 0 | 0 |  | stock OpenROAD flow, routed |
| Worst setup slack at the slow and fast corners with a 5% derate (flow_setup) | at least 0 | 0.125 | 0.125 | 0.125 | ns | stock OpenROAD flow, routed |
| Worst hold slack at the slow and fast corners with a 5% derate (flow_hold) | at least 0 | 0.137 | 0.137 | 0.137 | ns | stock OpenROAD flow, routed |
| Code of highest S21 at the band tone, every calibrate run: the bank reaches the resonance with a code to spare at each end (best_code) | at least 1, at most 6 | 1 | 2 to 4 | 5 |  | transistors, drawn core extracted |
| Calibrated gain measured at rf_out after done against the S21 of the chosen code, every calibrate run (gain_agreement) | at most 0.2 | 0.0004 | 0.0081 to 0.0472 | 0.0794 | dB | transistors, drawn core extracted |
| Calibration error of the first search from zero supplies, rst_n released 300 ns after both rails pass 90% of a 50 ns ramp, 5 ns before the operating sequence allows, upper band, nominal 30 pH ground return (power_up_error) | at most 0.5 | 0.0344 | 0.0344 | 0.0344 | dB | transistors, drawn core extracted |
| A search changed to the other band in its middle leaves no band flagged, and the band that it left searches again from code 0 to done (band_change) | at least 1 | 1 | 1 | 1 |  | transistors, drawn core extracted |
| The two bands store different codes at tones of 25 and 28.5 GHz, so the band return row can tell them apart (band_codes) | at least 1 | 1 | 1 | 1 |  | transistors, drawn core extracted |
| After band 0 and band 1 are calibrated, a return to band 0 with the tone off applies band 0's stored code with done high and no strobe or sample (band_return) | at least 1 | 1 | 1 | 1 |  | transistors, drawn core extracted |
| A search of the upper band with no tone ends with cal_fail high, done low and code 0 at the pins, code 0 at the bank's gates and the ring gate at the upper band's level, and no strobe, exchange, sample or check step in the 100 ns after (no_tone) | at least 1 | 1 | 1 | 1 |  | transistors, drawn core extracted |
| Threshold of det below the held level at which both exchanged decisions take a code: its mean plus and minus three sigma stay within 10 mV, 0.5 dB at the slope's 20 mV/dB floor (take_threshold) | at least -10, at most 10 | -4.67 | -4.31 to 0.501 | 0.877 | mV | transistors, drawn core extracted |
| Routed clock-to-output of strobe at the slow corner, within the 0.95 ns by which the top level's co-simulation delays the search's outputs (strobe_delay) | at most 0.95 | 0.875 | 0.875 | 0.875 | ns | stock OpenROAD flow, routed |
| Least Vce of every detector HBT at the band tone plus 6 dB, each band at its corner's best code: the rectifier stays in its range (det_vce_min) | at least 0.6 | 0.744 | 0.805 | 0.824 | V | transistors, drawn core extracted |
| Detector output slope at the -35 dBm band tone, each band, with the margin that a mismatch sigma of about 5% of the slope needs over the specification's 20 mV/dB (slope_margin) | at least 25 | 28.7 | 51.3 | 73 | mV/dB | transistors, drawn core extracted |
| Largest DC drain-source, gate-source, gate-drain, drain-bulk and source-bulk voltage of any sg13_lv device with a terminal outside the vdd_lo supply, settled and with every gate and logic line flipped, at the top supply; pairs within the vdd_lo supply are bounded by it and printed as lv_rail_pair_v (lv_dc) | at most 1.2 | 0.727 | 0.769 | 0.82 | V | transistors, drawn core extracted |
| Core current settled with margin inside the 300 ns that the operating sequence leaves between both rails at their final value and the release of rst_n, counted from both rails at 90% of a 200 ns ramp, which bounds it (reset_wait) | at most 250 | 121 | 170 | 202 | ns | transistors, drawn core extracted |

<!-- characteristics end -->

The supply, power_up_error, band_change, band_codes, band_return and no_tone rows are judged at tt alone. The offset row is judged over 30 mismatch samples at tt alone, and the take_threshold row over 30 mismatch samples at each of tt and ss_hot. The startup bench ramps both rails together from zero over 200 ns, faster than the operating sequence asks, and reads the sg13_lv pairs (lv_dc) and the HBT Vce (vce_max) once settled.

## Figures

The curves below come from `make figures` on commit 678e826 at the typical corner, with the cascode pair, the ring switch and the bank extracted and every other block as its schematic.

![S21 of every code in each band](s21_codes.png)

The shaded span is the band and the dotted line its calibration tone.

![S11 of both bands at code 3, and the noise figure of the upper band at code 3](s11_nf.png)

![A calibration of the upper band at tt](calibration.png)

The search steps codes 1 to 7, six cycles each, checks for the tone at code 7, where the dip in x just before done is the switched MIM's step, and returns to code 3, the code of lowest det. x follows det from the level that reset left, and hold takes x whenever a code is taken.

![Gain and detector level against input power at 28 GHz, upper band, tt: model and transistors](model_power.png)

The transistor points come from the model bench's power sweep at the corner's best code, and the lines from the model fitted to it. The detector is fitted up to 6 dB above the band tone, the range that a search sees, so above about -29 dBm the model's level stays above the transistors'.

![Gain of every code in each band, tt: model and transistors](model_frequency.png)

The lines are the model's resonances (`make model-record`), and the dots the S21 that the model bench fits them to. Each resonance is fitted within 3 dB of its peak, so the two part below about 24 GHz in the upper band.

Layouts of the drawn cells, made by `make layout`:

| Cascode pair | Ring switch | Capacitor bank |
|---|---|---|
| ![cascode](../layout/cascode.png) | ![ring switch](../layout/ring_switch.png) | ![capacitor bank](../layout/cap_bank.png) |

## Search logic

rtl/cal_search.sv synchronises the band pin with two flops, holds x and hold at the reference for two cycles, then spends six cycles on each code: two strobes with the comparator's inputs exchanged between them, and one cycle of sample when both decisions say the new level is better. strobe rises at a falling clock edge, and its decision is captured by a falling-edge flop at the next falling edge, which also ends the strobe, so the comparator has a whole period less strobe's clock-to-output. The search acts on the decision at the next rising edge, so a decision that resolves late never loads part of a code. An unknown or unresolved decision reads as not better. strobe, swap, sample, check and reset_x each come from their own flop: swap, sample and reset_x change at rising edges, strobe and check at falling edges. code, done and cal_fail are a select of the stored state by the band pin, so a return to a calibrated band needs no clock.

After code 7 the search checks the tone. The check line lowers x by a switched MIM (about 16 mV) from half a cycle into each check slot to its last strobe's capture, and the search compares x at code 7, and at code 0 when code 7 lies within that step, with the held best level. The tone is present when an end of the bank falls short of the best by more than the step, and the best code is then stored (code 0 when no code beat it). Otherwise the band is marked failed. One code, one calibrated flag and one failed flag are kept for each band.

| Step | Cycles |
|---|---|
| start after rst_n, then x and hold reset while code 0 settles | 5 |
| each of codes 1 to 7 | 6 |
| tone check at code 7 | 5 |
| tone check at code 0, when code 7 is within the step | 5 |
| from rst_n to done | 52 or 57 |

The search goes through the stock OpenROAD flow for ihp-sg13g2 at a 250 MHz clock (flow/, `make flow`), and is timed at the slow and fast corners with a 5% derate. Its routed figures are in the characteristics above (flow rows). The whole-circuit benches delay the search's outputs by 0.95 ns, at or above the routed clock-to-output of strobe at the slow corner, so the comparator gets no more time in simulation than in the routed block.

## Model

model/lna_model.sv is a real-number SystemVerilog model of the whole IP around the real search. Each band state is a resonance with its own peak frequency, Q and peak gain, compression is a smooth saturation set by the input P1dB, the detector's level falls with output power through a square law that saturates, and the compare path holds x and hold with an offset that changes sign with swap. Its parameters are assignments in lna_parameters.svh, which the model bench fits from block simulations at each corner (`make model CORNER=tt`). `make model-record CORNER=tt` writes the model's gain against input power and against frequency for every code into build/model/.

## Limits of the views

The coils (load, ring, Lb, Le, the output match and lret) are lumped coupled models with a stated Q, outside the drawn core. The extraction is capacitance only. Noise figures come from .noise on the RF core, since ngspice has no periodic noise analysis.

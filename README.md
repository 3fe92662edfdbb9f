# coarse-band-lna

coarse-band-lna is a self-calibrating, band-switched low-noise amplifier for the 24.25 to 29.5 GHz receive path of a 5G phased-array chip on IHP SG13G2, delivered as transistor-level IP. An npn13G2 cascode with inductive degeneration drives a 50 ohm load through a lumped output match. Its load coil is coupled to a ground-shield ring that an sg13_lv switch opens (lower band, 24.25 to 27.5 GHz) or shorts (upper band, 26.5 to 29.5 GHz), and a 3-bit cap_cmim bank trims the resonance. At start-up an on-chip loop retunes the bank: a squaring detector on the collector, a sample-and-compare stage and a StrongARM comparator find the code of peak level at the band tone, and a SystemVerilog search keeps one code per band.

## Block diagram

```
  vdd ── load coil ~~ ring ── ring switch
           │
  col ─────┼── series MIM ── bank switches x3 ── lret ── gnd
   │       │
   │   Q2 cascode ── cas_base          bias: PTAT reference with start-up,
   │   Q1 core ── Lb ── rf_in          HBT mirror, beta helper
   │   Le ── gnd
   ├── output match ── rf_out
   └── MIM ── detector ── det ── MIM ── x ──┬── exchange ── StrongARM ── latch ── better
                                             └── hold switch ── hold ──┘
  clk, rst_n, band ──> cal_search ──> code[2:0], ring_on, reset_x, sample, swap, strobe, done
```

| Block | File |
|---|---|
| Cascode pair | ip/cascode.spice |
| Coils (ideal, stated Q) | ip/coils.spice |
| Ring switch | ip/ring_switch.spice |
| Capacitor bank | ip/cap_bank.spice |
| Bias with start-up | ip/bias.spice |
| Detector | ip/detector.spice |
| Compare front end | ip/sample_hold.spice |
| Comparator | ip/comparator.spice |
| Switch drivers | ip/drivers.spice |
| RF core (amplifier, bias, detector, bank) | ip/rf_core.spice |
| Top level | ip/lna_top.spice |
| Search logic | rtl/cal_search.sv, rtl/cal_search_cosim.sv |

## Results

RESULTS_TABLE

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

rst_n must stay low until the band tone (-35 dBm at 25.5 or 28 GHz) is present and at least 400 ns have passed since both rails reached 90% of their final value. The search needs the bias settled, because a gain that still rises during the search would favour the last codes. The core current settles within 300 ns at every corner, and the startup bench holds that figure as a row of its own (reset_wait). A change of band to a calibrated band applies its stored code at once, and a change to an uncalibrated band starts a search that needs that band's tone.

## Use

You need the IHP SG13G2 kit under PDK_ROOT, ngspice 45 or later with XSPICE, Icarus Verilog and the `signoff` command, which is the project's sign-off tool. `make` stops with a message when one of them is missing.

Set up and run a calibration of the upper band at the typical corner:

```
make calibrate
```

Run the tests:

```
make test
```

`make bench NAME=sparams CORNER=ss_hot` runs any other bench at one corner, and `make signoff` runs every bench at every corner. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, where each unmet row stands with its measured worst value and its reason.

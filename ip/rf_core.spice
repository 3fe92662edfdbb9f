* RF core
.include $ROOT/ip/coils.spice
.include $ROOT/ip/cascode.spice
.include $ROOT/ip/ring_switch.spice
.include $ROOT/ip/cap_bank.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/detector.spice

.subckt rf_core rf_in rf_out vdd vdd_lo ring_gate code0 code1 code2 det gnd lret=30p

* bias
xbias vdd gnd core_base cas_base det_bias bias

* input match
* 0.4 pF blocks DC and sits in series with Lb, so both set the 27 GHz centre.
xcin rf_in in_dc cap_cmim w=16u l=16u
xlb in_dc base_feed base_coil l=420p
* Q1 base stopper, 5 ohm, for stability at little noise cost
xrstop base_feed q1_base gnd rppd w=40u l=0.5u
* 2 kohm isolates the bias from the input and matches the mirror reference's base resistor
xrfeed core_base in_dc gnd rppd w=0.5u l=3.6u

* amplifier
xamp q1_base emit cas_base col gnd cascode
xle emit gnd emitter_coil l=30p

* switched load
* The ring's grounded end stands for the shield's tie to the ground plane.
xload vdd col gnd ring_b load_coil lload=370p lring=150p k=0.47
xring gnd ring_b ring_gate gnd ring_switch
* 2 pF keeps the top of the load coil at RF ground
xcsup vdd gnd cap_cmim w=36u l=36u
* about 500 ohm across the load trims the gain near 13 dB, which keeps the bank drains within 1.2 V at -20 dBm
xrload vdd col gnd rppd w=1u l=1.2u

* fine tuning bank
xbank col code0 code1 code2 drain_bias bank_gnd cap_bank
xret bank_gnd gnd return_coil l={lret}

* bank drain bias, 0.45 V from vdd_lo
* Same width on both legs, so the ratio holds over corners while drawing under 10 uA.
xrdtop vdd_lo drain_bias gnd rhigh w=0.5u l=25u
xrdbot drain_bias gnd gnd rhigh w=0.5u l=15u
xcdrain drain_bias gnd cap_cmim w=10u l=10u

* output match
* 30 fF in series and 400 pH to ground match 50 ohm to col, and the coil also returns rf_out to ground.
xcout col rf_out cap_cmim w=4.5u l=4.5u
xlout rf_out gnd match_coil l=400p

* detector
xdet vdd vdd_lo col det_bias det ring_gate gnd detector

* estimated wire loads: cascode
cw_base q1_base gnd 4f
cw_emit emit gnd 3f
cw_col col gnd 6f

* estimated wire loads: ring_switch
cw_ring ring_b gnd 4f

* estimated wire loads: cap_bank
cw_bank bank_gnd gnd 3f
cw_code0 code0 gnd 2f
cw_code1 code1 gnd 2f
cw_code2 code2 gnd 2f
.ends rf_core

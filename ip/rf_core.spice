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
* 0.4 pF blocks DC and sits in series with Lb, so both set the 27 GHz centre with the base feed's
* wire load and the coil's own capacitance in place.
xcin rf_in in_dc cap_cmim w=16u l=16u
xlb in_dc base_feed base_coil l=390p
* Q1 base stopper, 5 ohm, for stability at little noise cost
xrstop base_feed q1_base gnd rppd w=40u l=0.5u
* 2 kohm isolates the bias from the input and matches the mirror reference's base resistor
xrfeed core_base in_dc gnd rppd w=0.5u l=3.6u

* amplifier
xamp q1_base emit cas_base col gnd cascode
xle emit gnd emitter_coil l=30p

* switched load
* The ring's grounded end stands for the shield's tie to the ground plane.
* 175 pH at a coupling of 0.37 puts both band tones on code 3 at tt with 30 pH of ground return,
* and keeps the best code within 1 to 5 over the corners and 0 to 60 pH with the extracted bank and
* the estimated loads below in place.
xload vdd col gnd ring_b load_coil lload=175p lring=150p k=0.37
xring gnd ring_b ring_gate vdd_lo gnd ring_switch
* 2 pF keeps the top of the load coil at RF ground
xcsup vdd gnd cap_cmim w=36u l=36u

* fine tuning bank
xbank col code0 code1 code2 vdd_lo bank_gnd cap_bank
xret bank_gnd gnd return_coil l={lret}

* output match
* 55 fF in series and 400 pH to ground load col with about 290 ohm in the lower band and 225 ohm
* in the upper. With no resistor across the load coil, this loading alone keeps the switches
* within 1.1 V at -20 dBm. The coil also returns rf_out to ground.
xcout col rf_out cap_cmim w=6u l=6u
xlout rf_out gnd match_coil l=400p

* detector
xdet vdd vdd_lo col det_bias det ring_gate gnd detector

* estimated wire loads: nets between blocks
* The load node joins the cascode, the load coil and three taps, each with its own strap.
cw_col col gnd 5f
cw_tap_bank col gnd 2f
cw_tap_det col gnd 1f
cw_tap_out col gnd 2f
cw_out rf_out gnd 4f
cw_base q1_base gnd 3f
cw_emit emit gnd 3f
cw_det det gnd 3f

* estimated wire loads: ring_switch
cw_ring ring_b gnd 4f

* estimated wire loads: cap_bank
cw_bank bank_gnd gnd 3f
cw_code0 code0 gnd 2f
cw_code1 code1 gnd 2f
cw_code2 code2 gnd 2f
.ends rf_core

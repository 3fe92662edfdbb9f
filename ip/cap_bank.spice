* Capacitor bank

* unit branch
* The layout repeats this unit 1, 2 and 4 times for bits 0, 1 and 2.
.subckt bank_unit col gate_top gate_bot bias bank_gnd

* series MIM, 18.9 fF
* The branch alone is 18.2 fF on and 4.6 fF off at tt. Drawn, the whole bank reads 144 fF on and
* 63 fF off (ratio 2.3), because the col line and the finger strips add fixed capacitance.
xcs col drain cap_cmim w=3.5u l=3.5u

* switch stack
* The middle node sits near AC ground through its junctions, so the upper device sets the off
* capacitance. It is kept narrow for the bank's reach, at the cost of the on-state Q (6.7 at tt, whole bank),
* and the lower one is eight times wider to cut the on resistance. Its long fingers shorten the
* drawn unit and with it the col line.
xmtop drain gate_top mid bank_gnd sg13_lv_nmos w=14u l=0.13u ng=4
+ ad=2.66p pd=15.52u as=3.71p ps=23.12u
xmbot mid gate_bot bank_gnd bank_gnd sg13_lv_nmos w=112u l=0.13u ng=16
+ ad=21.28p pd=118.08u as=23.38p ps=132.68u

* drain and middle feeds
* The middle node carries almost no RF, so its feed is half the drain's to recharge faster.
xrdrain bias drain bank_gnd rhigh w=0.5u l=2.99u
xrmid bias mid bank_gnd rhigh w=0.5u l=1.45u
.ends bank_unit

.subckt cap_bank col code0 code1 code2 vdd_lo bank_gnd

* bit 0
* Each bit has its own 0.45 V divider, so an on bit cannot pull down an off one, and the dividers
* and gate feeds scale with the number of units. Per unit the divider is 10 kohm and the gate feeds
* 12 and 3 kohm against about 23 and 180 fF of gate (0.55 ns). The lines carry about 0.2, 0.4 and
* 0.8 pF of gate, so the driver's resistance adds to the gate time constant.
xrtop0 vdd_lo bias0 bank_gnd rhigh w=0.5u l=8.14u
xrbot0 bias0 bank_gnd bank_gnd rhigh w=0.5u l=4.84u
xrgtop0 code0 gate_top0 bank_gnd rhigh w=0.5u l=3.6u
xrgbot0 code0 gate_bot0 bank_gnd rppd w=0.5u l=5.63u
xu0 col gate_top0 gate_bot0 bias0 bank_gnd bank_unit

* bit 1
xrtop1 vdd_lo bias1 bank_gnd rhigh w=0.5u l=4.02u
xrbot1 bias1 bank_gnd bank_gnd rhigh w=0.5u l=2.37u
xrgtop1 code1 gate_top1 bank_gnd rhigh w=0.5u l=1.75u
xrgbot1 code1 gate_bot1 bank_gnd rppd w=0.5u l=2.68u
xu1a col gate_top1 gate_bot1 bias1 bank_gnd bank_unit
xu1b col gate_top1 gate_bot1 bias1 bank_gnd bank_unit

* bit 2
xrtop2 vdd_lo bias2 bank_gnd rhigh w=0.5u l=1.96u
xrbot2 bias2 bank_gnd bank_gnd rhigh w=0.5u l=1.14u
xrgtop2 code2 gate_top2 bank_gnd rhigh w=1u l=1.9u
xrgbot2 code2 gate_bot2 bank_gnd rppd w=0.5u l=1.2u
xu2a col gate_top2 gate_bot2 bias2 bank_gnd bank_unit
xu2b col gate_top2 gate_bot2 bias2 bank_gnd bank_unit
xu2c col gate_top2 gate_bot2 bias2 bank_gnd bank_unit
xu2d col gate_top2 gate_bot2 bias2 bank_gnd bank_unit
.ends cap_bank

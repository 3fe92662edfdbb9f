* Ring switch
.subckt ring_switch ring_a ring_b gate vdd_lo gnd

* series MIM
* 1.35 pF (4.2 ohm at 28 GHz) lets the drain be biased, so the open switch never clamps on the
* ring's negative swing. Its bottom plate adds to the off capacitance, so it is kept small, but a
* smaller one cancels more of the shorted ring's reactance and costs upper band gain.
xcring ring_b drain cap_cmim w=30u l=30u

* shorting switch
* 140 um gives 4.6 ohm on and, drawn with the MIM, 97 fF off at tt (447 fs, 577 fs at ss_hot).
* The open ring then resonates near 42 GHz, where the ring's own loss damps it (K of 3.1 or more).
xmring drain gate_in ring_a gnd sg13_lv_nmos w=140u l=0.13u ng=56
+ ad=26.6p pd=161.28u as=27.35p ps=166.88u
xrgate gate gate_in gnd rhigh w=0.5u l=1.45u

* drain bias, 0.45 V from vdd_lo
* The divider's 5 kohm against the 1.35 pF recharges the drain with a 7 ns time constant after the
* ring opens, so allow for it when a search starts right after a band change.
xrtop vdd_lo drain gnd rhigh w=0.5u l=4.02u
xrbot drain gnd gnd rhigh w=0.5u l=2.37u
.ends ring_switch

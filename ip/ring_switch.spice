* Ring switch
.subckt ring_switch ring_a ring_b gate vdd_lo gnd

* series MIM
* 2.4 pF (2.4 ohm at 28 GHz) barely changes the shorted ring's reactance and lets the drain be
* biased, so the open switch never clamps on the ring's negative swing.
xcring ring_b drain cap_cmim w=40u l=40u

* shorting switch
* 100 um gives 6.5 ohm on and 41 fF off at tt, so the open ring resonates near 65 GHz, above the
* stability sweep.
xmring drain gate_in ring_a gnd sg13_lv_nmos w=100u l=0.13u ng=40
+ ad=19p pd=115.2u as=19.75p ps=120.8u
xrgate gate gate_in gnd rhigh w=0.5u l=1.45u

* drain bias, 0.45 V from vdd_lo
* The divider's 5 kohm against the 2.4 pF recharges the drain with a 12 ns time constant after the
* ring opens. 8 ns after the change the lower band's gain still reads 0.03 dB high (tt, code 3),
* so allow for it when a search starts right after a band change.
xrtop vdd_lo drain gnd rhigh w=0.5u l=4.02u
xrbot drain gnd gnd rhigh w=0.5u l=2.37u
.ends ring_switch

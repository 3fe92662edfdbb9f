* Ring switch
.subckt ring_switch ring_a ring_b gate gnd

* gate feed
* 5 kohm lets the gate follow the ring at RF, which lowers the off-state Vdg and the on-state loss.
xrgate gate gate_in gnd rppd w=0.5u l=9u

* shorting switch
* 60 um keeps Coff near 35 fF, so the open ring resonates above 60 GHz with its 150 pH.
xmring ring_b gate_in ring_a gnd sg13_lv_nmos w=60u l=0.13u ng=30 as=12p ad=11.4p ps=76u pd=71.4u

* open-ring damping
* 100 ohm across the switch lowers the lower band's load Q toward the upper band's, which limits the bank drain swing, and damps the open ring's resonance.
xrdamp ring_b ring_a gnd rppd w=2u l=0.5u
.ends ring_switch

* Compare front end
.subckt sample_hold vdd_lo det reset_x sample swap x hold inp inn gnd reset_x_b sample_b swap_b

* coupling and hold capacitors
* Bottom plate of the coupling capacitor faces det, so x and hold both see a top plate.
xcc x det cap_cmim w=26u l=26u
* The hold bottom plate returns to vdd_lo like the detector filter, so supply steps move x and hold alike.
xch hold vdd_lo cap_cmim w=26u l=26u

* reference divider
* Both legs are the same rhigh width, so vref tracks vdd_lo by ratio (0.92) over corners.
xrtop vdd_lo vref gnd rhigh w=1u l=7u
xrbot vref gnd gnd rhigh w=1u l=84u
xmref gnd vref gnd gnd sg13_lv_nmos w=10u l=10u ng=1 as=3p ad=3p ps=20.6u pd=20.6u

* reset switches
xmrxp x reset_x_b vref vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrxn x reset_x vref gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmrhp hold reset_x_b vref vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrhn hold reset_x vref gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* hold switch
* The PMOS carries the sample because x and hold sit within 0.3 V below vref, where the NMOS is nearly off.
xmsp x sample_b hold vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsn x sample hold gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* input exchange, swap low
xmhip inp swap hold vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmhin inp swap_b hold gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmxnp inn swap x vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmxnn inn swap_b x gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* input exchange, swap high
xmxip inp swap_b x vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmxin inp swap x gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmhnp inn swap_b hold vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmhnn inn swap hold gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends sample_hold

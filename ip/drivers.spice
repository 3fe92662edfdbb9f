* Switch and strobe drivers
.subckt drivers vdd_lo gnd code0_in_b code1_in_b code2_in_b ring_in_b strobe_in_b reset_in reset_in_b
+ sample_in sample_in_b swap_in swap_in_b check_in code0 code1 code2 ring_gate strobe reset_x reset_x_b sample
+ sample_b swap swap_b check_b

* One inverter a line. The logic delivers both polarities, so each switch pair gets matched edges.

* bank switch gates, about 0.23, 0.45 and 0.9 pF
* Widths follow each bit's gate load, so every line settles within about 0.5 ns.
xmc0p code0 code0_in_b vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmc0n code0 code0_in_b gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmc1p code1 code1_in_b vdd_lo vdd_lo sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmc1n code1 code1_in_b gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmc2p code2 code2_in_b vdd_lo vdd_lo sg13_lv_pmos w=16u l=0.13u ng=8 as=3p ad=2.4p ps=23u pd=18.4u
xmc2n code2 code2_in_b gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* ring switch gate, about 0.16 pF
xmrgp ring_gate ring_in_b vdd_lo vdd_lo sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmrgn ring_gate ring_in_b gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u

* comparator clock, about 30 fF
xmkp strobe strobe_in_b vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmkn strobe strobe_in_b gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* reset switches, true and inverse
xmrtp reset_x reset_in_b vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrtn reset_x reset_in_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmrip reset_x_b reset_in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrin reset_x_b reset_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* hold switch, true and inverse
xmstp sample sample_in_b vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmstn sample sample_in_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsip sample_b sample_in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsin sample_b sample_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* input exchange, true and inverse
xmwtp swap swap_in_b vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmwtn swap swap_in_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmwip swap_b swap_in vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmwin swap_b swap_in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* tone check step, about 15 fF
* This line alone takes the true polarity, because its MIM must pull x down while check is high.
xmckp check_b check_in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmckn check_b check_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends drivers

* Switch and strobe drivers
.subckt drivers vdd_lo gnd code0_in code1_in code2_in ring_in reset_in sample_in swap_in strobe_in
+ code0 code1 code2 ring_gate reset_x sample swap strobe reset_x_b sample_b swap_b

* bank switch gates, up to 40 fF a line
xmc0ap code0_a code0_in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmc0an code0_a code0_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmc0bp code0 code0_a vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmc0bn code0 code0_a gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

xmc1ap code1_a code1_in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmc1an code1_a code1_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmc1bp code1 code1_a vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmc1bn code1 code1_a gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

xmc2ap code2_a code2_in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmc2an code2_a code2_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmc2bp code2 code2_a vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmc2bn code2 code2_a gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* ring switch gate, about 100 fF
xmrgap ring_a ring_in vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrgan ring_a ring_in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrgbp ring_gate ring_a vdd_lo vdd_lo sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmrgbn ring_gate ring_a gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u

* reset switches, true and inverse
xmraap reset_a reset_in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmraan reset_a reset_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmrtp reset_x reset_a vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrtn reset_x reset_a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmrip reset_x_b reset_in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrin reset_x_b reset_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* hold switch, true and inverse
xmsaap sample_a sample_in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsaan sample_a sample_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmstp sample sample_a vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmstn sample sample_a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsip sample_b sample_in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsin sample_b sample_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* input exchange, true and inverse
xmwaap swap_a swap_in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmwaan swap_a swap_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmwtp swap swap_a vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmwtn swap swap_a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmwip swap_b swap_in vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmwin swap_b swap_in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* comparator clock, about 30 fF
xmkap strobe_a strobe_in vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmkan strobe_a strobe_in gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmkbp strobe strobe_a vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmkbn strobe strobe_a gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends drivers

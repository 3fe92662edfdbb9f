* Comparator
.subckt comparator vdd_lo inp inn strobe swap better gnd
* better high means x below hold, for either state of swap

* local clock and swap inverses
xmcbp strobe_b strobe vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcbn strobe_b strobe gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsbp swap_b swap vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsbn swap_b swap gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* preamplifier bias, about 20 uA
xrpbias vdd_lo pbias gnd rhigh w=1u l=28u
xmpbias pbias pbias gnd gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmptail ptail pbias gnd gnd sg13_lv_nmos w=4u l=1u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u

* preamplifier, gain about 4.5
* Its gain divides the StrongARM's latch offset and it keeps kickback off x and hold.
* Wide short inputs run near weak inversion for gain, because an input near vref leaves little drain headroom.
* 12 um2 of gate each gives about 1.6 mV of offset sigma.
xmpin1 pre_n inp ptail gnd sg13_lv_nmos w=24u l=0.5u ng=8 as=4.5p ad=3.6p ps=33u pd=26.4u
xmpin2 pre_p inn ptail gnd sg13_lv_nmos w=24u l=0.5u ng=8 as=4.5p ad=3.6p ps=33u pd=26.4u
xrpload1 vdd_lo pre_n gnd rhigh w=2u l=26u
xrpload2 vdd_lo pre_p gnd rhigh w=2u l=26u

* StrongARM tail
xmtail tail strobe gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u

* input pair
xmin1 side1 pre_p tail gnd sg13_lv_nmos w=8u l=0.5u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmin2 side2 pre_n tail gnd sg13_lv_nmos w=8u l=0.5u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* cross-coupled latch
* 2 um2 each, because latch mismatch reaches the input divided only by the preamplifier gain
xmln1 outa outb side1 gnd sg13_lv_nmos w=4u l=0.5u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmln2 outb outa side2 gnd sg13_lv_nmos w=4u l=0.5u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmlp1 outa outb vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.5u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmlp2 outb outa vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.5u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u

* precharge while strobe is low
xmpa outa strobe vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpb outb strobe vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp1 side1 strobe vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp2 side2 strobe vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output sense inverters
* Strong NMOS puts the threshold low, so a half-resolved output sets nothing.
xmsap seta outa vdd_lo vdd_lo sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsan seta outa gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsbp2 setb outb vdd_lo vdd_lo sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsbn2 setb outb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* side select by swap
* inp above inn pulls outa low, which means x below hold only while swap is low.
xmna1p pick1 swap_b vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmna2p pick1 seta vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmna1n pick1 swap_b na1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmna2n na1 seta gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnb1p pick2 swap vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnb2p pick2 setb vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnb1n pick2 swap nb1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnb2n nb1 setb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnsp1 set pick1 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnsp2 set pick2 vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnsn1 set pick1 ns1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnsn2 ns1 pick2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* reset-dominant latch, cleared while strobe is low
xmq1p1 q_b_nor set vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq1p2 q_b q q_b_nor vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq1n1 q_b set gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq1n2 q_b q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq2p1 q_nor strobe_b vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq2p2 q q_b q_nor vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq2n1 q strobe_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq2n2 q q_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* output buffer
xmo1p better_b q vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmo1n better_b q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmo2p better better_b vdd_lo vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmo2n better better_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends comparator

* Comparator
.subckt comparator vdd_lo inp inn strobe swap better gnd
* better high means x below hold, for either state of swap

* swap inverse
xmwp swap_b swap vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmwn swap_b swap gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* StrongARM tail
xmtail tail strobe gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u

* input pair
* inp and inn rest at vbias, stored by the front end, and the preamplifier divides this stage's offset.
xmin1 side1 inp tail gnd sg13_lv_nmos w=8u l=0.5u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xmin2 side2 inn tail gnd sg13_lv_nmos w=8u l=0.5u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u

* cross-coupled latch
xmln1 outa outb side1 gnd sg13_lv_nmos w=4u l=0.5u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmln2 outb outa side2 gnd sg13_lv_nmos w=4u l=0.5u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmlp1 outa outb vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.5u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xmlp2 outb outa vdd_lo vdd_lo sg13_lv_pmos w=4u l=0.5u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u

* precharge while strobe is low
xmpa outa strobe vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpb outb strobe vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp1 side1 strobe vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp2 side2 strobe vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* side select by swap
* better = not((swap or outa) and (swap_b or outb)). Each latch output drives one NMOS and one PMOS
* gate, so both sides are loaded alike. Two PMOS in series against one NMOS keep a half-resolved
* output from reading better.
xmsan pick outa gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmswn pick swap gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsbn better outb pick gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsxn better swap_b pick gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmswp pull_a swap vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsap better outa pull_a vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsxp pull_b swap_b vdd_lo vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsbp better outb pull_b vdd_lo sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends comparator

* Capacitor bank
.subckt cap_bank col code0 code1 code2 drain_bias bank_gnd

* bit 0, 8 fF
* Each switch's Coff about equals its series MIM, for an on-off ratio near 2 and an on-state Q near 14.
xc0 col drain0 cap_cmim w=2.3u l=2.3u
xm0 drain0 gate0 bank_gnd bank_gnd sg13_lv_nmos w=14u l=0.13u ng=6 as=3.36p ad=2.66p ps=21.5u pd=16.3u
xrg0 code0 gate0 bank_gnd rppd w=0.5u l=9u
xrd0 drain_bias drain0 bank_gnd rhigh w=0.5u l=15u

* bit 1, 16 fF
xc1 col drain1 cap_cmim w=3.25u l=3.25u
xm1 drain1 gate1 bank_gnd bank_gnd sg13_lv_nmos w=28u l=0.13u ng=12 as=6.02p ad=5.32p ps=37.8u pd=32.6u
xrg1 code1 gate1 bank_gnd rppd w=0.5u l=9u
xrd1 drain_bias drain1 bank_gnd rhigh w=0.5u l=15u

* bit 2, 32 fF
xc2 col drain2 cap_cmim w=4.6u l=4.6u
xm2 drain2 gate2 bank_gnd bank_gnd sg13_lv_nmos w=56u l=0.13u ng=24 as=11.3p ad=10.6p ps=70.4u pd=65.1u
xrg2 code2 gate2 bank_gnd rppd w=0.5u l=9u
xrd2 drain_bias drain2 bank_gnd rhigh w=0.5u l=15u
.ends cap_bank

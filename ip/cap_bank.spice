* Capacitor bank
.subckt cap_bank col code0 code1 code2 drain_bias bank_gnd

* bit 0, 8 fF
* Each switch's Coff is about 1.4 times its series MIM, for an on-off ratio near 1.7 and an off-state drain swing under half the collector swing.
xc0 col drain0 cap_cmim w=2.3u l=2.3u
xm0 drain0 gate0 bank_gnd bank_gnd sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.6u pd=23u
xrg0 code0 gate0 bank_gnd rppd w=0.5u l=9u
xrd0 drain_bias drain0 bank_gnd rhigh w=0.5u l=15u

* bit 1, 16 fF
xc1 col drain1 cap_cmim w=3.25u l=3.25u
xm1 drain1 gate1 bank_gnd bank_gnd sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.7u pd=46.1u
xrg1 code1 gate1 bank_gnd rppd w=0.5u l=9u
xrd1 drain_bias drain1 bank_gnd rhigh w=0.5u l=15u

* bit 2, 32 fF
xc2 col drain2 cap_cmim w=4.6u l=4.6u
xm2 drain2 gate2 bank_gnd bank_gnd sg13_lv_nmos w=80u l=0.13u ng=32 as=15.9p ad=15.2p ps=97.8u pd=92.2u
xrg2 code2 gate2 bank_gnd rppd w=0.5u l=9u
xrd2 drain_bias drain2 bank_gnd rhigh w=0.5u l=15u
.ends cap_bank

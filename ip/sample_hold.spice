* Compare front end
.subckt sample_hold vdd_lo det reset_x sample swap x hold inp inn gnd reset_x_b sample_b swap_b check_b

* coupling and hold capacitors
* Bottom plate of the coupling capacitor faces det, so x and hold both see a top plate.
xcc x det cap_cmim w=26u l=26u
* The hold bottom plate returns to vdd_lo like the detector filter, so supply steps move x and hold alike.
xch hold vdd_lo cap_cmim w=26u l=26u

* tone check step
* check_b rests at vdd_lo and falls during the tone check, which lowers x by about 16 mV against
* the 1 pF at x once det has settled back. The threshold must stay well above the take threshold
* and well below the 2 dB or more by which the worse end of the bank falls short of the best code.
* hold carries the same MIM to vdd_lo, so both inputs keep equal capacitance.
xcstep x check_b cap_cmim w=3u l=3u
xcstep_hold hold vdd_lo cap_cmim w=3u l=3u

* reference divider
* Every leg is the same rhigh width, so vref (0.92) and vbias (0.58) track vdd_lo by ratio over corners.
* vbias is the rest level of the StrongARM inputs. At 0.65 of vdd_lo the latch cut the input pair's
* integration short at ff_cold, and one sample's offset there passed 6 mV.
xrtop vdd_lo vref gnd rhigh w=1u l=7u
xrmid vref vbias gnd rhigh w=1u l=31u
xrbot vbias gnd gnd rhigh w=1u l=53u
xmref gnd vref gnd gnd sg13_lv_nmos w=10u l=10u ng=1 as=3p ad=3p ps=20.6u pd=20.6u

* reset and hold switches
* PMOS alone, because x and hold sit within 0.3 V below vref, where an NMOS is nearly off.
* 4 um, so that x settles to vref within the two reset cycles when det moves at the tone's onset or
* a band change: at ss_cold 1 um left x about 1.5 mV from vref as the reset ended, after det fell
* 0.2 V at the onset, and the swing it drove through the preamplifier upset the stored offset.
xmrx x reset_x_b vref vdd_lo sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmrh hold reset_x_b vref vdd_lo sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xms x sample_b hold vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* input exchange, hold on gate_a while swap is low
* Each exchange moves the charge of the preamplifier inputs between x and hold, so these are minimum
* width and the preamplifier is small.
xmha gate_a swap hold vdd_lo sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmxb gate_b swap x vdd_lo sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmxa gate_a swap_b x vdd_lo sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmhb gate_b swap_b hold vdd_lo sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* preamplifier bias, about 20 uA
xrpbias vdd_lo pbias gnd rhigh w=1u l=28u
xmpbias pbias pbias gnd gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmptail ptail pbias gnd gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* preamplifier, gain about 3.5
* Its offset is stored below, so the pair is sized for small gate charge, not for matching.
* 30 kohm loads drop about 0.3 V, which leaves the pair in saturation with x at vref.
xmpa drain_a gate_a ptail gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.6p ad=0.3p ps=4.6u pd=2.3u
xmpb drain_b gate_b ptail gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.6p ad=0.3p ps=4.6u pd=2.3u
xrla vdd_lo drain_a gnd rhigh w=1u l=22u
xrlb vdd_lo drain_b gnd rhigh w=1u l=22u

* gate-drain neutralisation
* About 5 fF from each gate to the opposite drain cancels the Miller charge of the 2 fF gate-drain
* overlap and most of the other gate charge. The exchanges then move about 1% of the difference
* between x and hold across in each code at tt and none at ss_cold, against about 5% with 1 fF here.
xcna gate_a drain_b cap_cmim w=1.8u l=1.8u
xcnb gate_b drain_a cap_cmim w=1.8u l=1.8u

* offset storage
* While reset_x or sample is high, x and hold are equal and inp and inn are set to vbias, so the
* capacitors store the preamplifier offset. 150 fF keeps most of the preamplifier swing against
* the StrongARM input capacitance. vbias is about 0.66 V at ss_cold, where these PMOS have little
* overdrive, so they are 2 um: at 0.5 um they could not follow the preamplifier's swing during a
* reset, and a calibration at ss_cold carried about 60 mV of stored error at inp and inn, 17 mV
* referred to x, into its first codes.
xcza inp drain_b cap_cmim w=10u l=10u
xczb inn drain_a cap_cmim w=10u l=10u
xmzra inp reset_x_b vbias vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmzsa inp sample_b vbias vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmzrb inn reset_x_b vbias vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmzsb inn sample_b vbias vdd_lo sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends sample_hold

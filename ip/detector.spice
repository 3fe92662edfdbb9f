* Detector
.subckt detector vdd vdd_lo rf det_bias det band gnd

* collector tap
* 32 fF against about 8 fF at the base passes 0.8 of the collector swing and loads col with about
* 6.4 fF in series, the same in both bands.
xctap rf nbase cap_cmim w=4.6u l=4.6u

* base feed
xrbase det_bias nbase gnd rppd w=0.5u l=19.2u

* rectifier, biased at half the PTAT unit by the replica in the bias
* The emitter capacitor makes the device peak-detect, and 1 kohm keeps its current rising about
* linearly once the base swing passes a few VT.
* Vce 1.03 V at 2.375 V and -20 C, 1.24 V at 2.625 V and 85 C
xqdet nc nbase ne gnd npn13G2 Nx=1
xre ne gnd gnd rppd w=0.5u l=1.92u
xce ne gnd cap_cmim w=14u l=14u

* collector cascode
* The gate sits at 0.6 vdd, so the rectifier's collector stays near 1.1 V whatever the level at det.
xmcas np ngate nc gnd sg13_lv_nmos w=20u l=0.3u ng=4 as=3.6p ad=3p ps=24.4u pd=21u
xrgate1 vdd ngate gnd rppd w=0.5u l=304u
xrgate2 ngate gnd gnd rppd w=0.5u l=465u
xcgate ngate gnd cap_cmim w=10u l=10u

* PMOS mirror, times 2
* Short, narrow devices keep the mirror pole well under a nanosecond at 10 uA, because det must
* settle within two clock cycles of a code change.
xmp1 np np vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=0.8p ad=0.6p ps=6.4u pd=4.6u
xmp2 nm np vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4 as=1.6p ad=1.2p ps=12.8u pd=9.2u

* level shift and output mirror
* The diode lifts the mirror input, so xmp2 keeps its source-drain voltage under 1.2 V.
* Vce 0.80 V at 2.375 V and -20 C, 0.69 V at 2.625 V and 85 C
xqlift nm nm nsink gnd npn13G2 Nx=1
xmsink nsink nsink gnd gnd sg13_hv_nmos w=8u l=0.5u ng=2 as=1.6p ad=1.2p ps=12.8u pd=9.2u

* band-switched output, times 8 in the lower band and 26 in the upper
* The sink and the outputs are wide for their current, so the upper band keeps its slope at ss_hot,
* where det sits near 0.35 V at the band tone.
* The open ring gives the lower band about 5 dB more collector swing, so the upper band's extra
* fingers are switched in by band (the ring gate) instead of loading col with a switched tap.
xmlow det nsink gnd gnd sg13_hv_nmos w=32u l=0.5u ng=8 as=6.4p ad=4.8p ps=44.8u pd=33.6u
xmhigh nhigh nsink gnd gnd sg13_hv_nmos w=72u l=0.5u ng=18 as=14.4p ad=13.6p ps=99.2u pd=94u
xmband det band nhigh gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=3.2p ad=2.4p ps=22.4u pd=16.8u

* load and filter to vdd_lo
* rsil rises by about 0.3 %/K, so with the PTAT rest current the resting drop grows nearly as T
* squared and offsets the fall of the square-law gain with temperature. The filter returns to
* vdd_lo, the rail of the hold capacitor, so supply steps reach x and hold alike.
xrload vdd_lo det gnd rsil w=0.5u l=130u
xcfilter det vdd_lo cap_cmim w=12.6u l=12.6u
.ends detector

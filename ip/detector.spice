* Detector
.subckt detector vdd vdd_lo rf det_bias det band gnd

* collector tap
* 80 fF against about 5 fF at the base passes 0.94 of the collector swing. In the square-law range
* the slope goes as the square of that share, and col sees about 5 fF in series, the same in both bands.
xctap rf nbase cap_cmim w=7.3u l=7.3u

* base feed
xrbase det_bias nbase gnd rppd w=0.5u l=19.2u

* rectifier, biased at the PTAT unit by the replica in the bias
* The emitter capacitor makes the device peak-detect. The kit draws a 10% area sigma for every HBT
* instance, whatever its Nx, so 750 ohm drops about 0.6 VT at the rest current. That cuts the effect
* of the area mismatch on the slope to about 0.4 of an undegenerated stage's and keeps most of the
* square-law gain.
* Vce 0.93 V at 2.375 V and -20 C, 1.23 V at 2.625 V and 85 C
xqdet nc nbase ne gnd npn13G2 Nx=1
xre ne gnd gnd rppd w=1u l=2.88u
xce ne gnd cap_cmim w=14u l=14u

* collector cascode
* sg13_hv, because its drain sits near vdd. The gate sits at 0.79 vdd, which offsets the larger Vgs
* of the hv device over its raised source, so the rectifier's collector stays near 1.1 V.
xmcas np ngate nc gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrgate1 vdd ngate gnd rppd w=0.5u l=161.5u
xrgate2 ngate gnd gnd rppd w=0.5u l=607.5u
xcgate ngate gnd cap_cmim w=10u l=10u

* PMOS mirror, times 3
* sg13_hv, because the sources sit on vdd. Minimum length keeps the mirror fast, because det must
* settle within two clock cycles of a code change. The ratio of 3 raises the current in the sink
* diode below, whose pole is the slowest of the chain.
xmp1 np np vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmp2 nm np vdd vdd sg13_hv_pmos w=36u l=0.45u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u

* level shift and output mirror
* The diode lifts the drain of xmp2 to about the source-drain voltage of xmp1, which keeps the ratio
* of the mirror accurate.
* Vce 0.82 V at 2.375 V and -20 C, 0.73 V at 2.625 V and 85 C
xqlift nm nm nsink gnd npn13G2 Nx=1
xmsink nsink nsink gnd gnd sg13_hv_nmos w=21.6u l=0.45u ng=6 as=5.18p ad=4.1p ps=31.68u pd=23.88u

* band-switched output, times 6.5 in the lower band and 18.5 in the upper
* The open ring gives the lower band about 5 dB more collector swing, so the upper band's extra
* fingers are switched in by band (the ring gate) instead of loading col with a switched tap.
xmlow det nsink gnd gnd sg13_hv_nmos w=46.8u l=0.45u ng=13 as=9.43p ad=9.43p ps=55.64u pd=55.64u
xmhigh nhigh nsink gnd gnd sg13_hv_nmos w=86.4u l=0.45u ng=24 as=17.5p ad=16.42p ps=103.3u pd=95.52u
xmband det band nhigh gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=3.2p ad=2.4p ps=22.4u pd=16.8u

* rest cancel for the upper band
* A copy of the rectifier without the tone carries its rest current, and 8 times that is fed into
* the upper band's extra fingers, so about 10.5 of the 18.5 rest units reach the load. Without it
* det would rest so low at ss_hot that the output devices leave saturation at the band tone, and a
* part whose rest current is high by mismatch loses much of its slope. With the ring open, xmband
* is off and xmhigh takes the cancel current alone. The copy keeps the rectifier's emitter capacitor,
* so the two stay alike, and without it the detector bench's operating point failed at ss_cold.
* Vce 0.93 V at 2.375 V and -20 C, 1.23 V at 2.625 V and 85 C
xqrest nr nbr ner gnd npn13G2 Nx=1
xcer ner gnd cap_cmim w=14u l=14u
xrbr det_bias nbr gnd rppd w=0.5u l=19.2u
xrer ner gnd gnd rppd w=1u l=2.88u
xmcasr npr ngate nr gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmpr1 npr npr vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmpr2 nhigh npr vdd vdd sg13_hv_pmos w=96u l=0.45u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u

* load and filter to vdd_lo
* rsil rises by about 0.3 %/K, so with the PTAT rest current the resting drop grows nearly as T
* squared and offsets the fall of the square-law gain with temperature. The filter returns to
* vdd_lo, the rail of the hold capacitor, so supply steps reach x and hold alike.
xrload vdd_lo det gnd rsil w=0.5u l=130u
xcfilter det vdd_lo cap_cmim w=12.6u l=12.6u
.ends detector

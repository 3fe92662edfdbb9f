* Bias
.subckt bias vdd gnd core_base cas_base det_bias

* PTAT mirror, 20 uA a unit
* W/L of 4 puts Vsg near 0.75 V, which centres the Vce of the PTAT cascode across corners.
xmp1 pg pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp2 na_top pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmp3 nsk pg vdd vdd sg13_lv_pmos w=40u l=2u ng=10 as=12p ad=12p ps=86u pd=86u
xmp4 nref_top pg vdd vdd sg13_lv_pmos w=120u l=2u ng=30 as=36p ad=36p ps=258u pd=258u
xmp5 nsq_top pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u

* output cascodes
* The outputs into na, nref and nsq sit low enough to put 1.3 V across an sg13_lv device at 2.625 V,
* so each is stacked under an sg13_hv cascode, which holds the sg13_lv drains 0.53 to 0.63 V below vdd.
* The mirror itself stays sg13_lv. An all-hv mirror lost the operating point of the detector and
* sparams benches at ss_cold.
xmc2 na pcas na_top vdd sg13_hv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmc4 nref pcas nref_top vdd sg13_hv_pmos w=360u l=0.5u ng=60 as=70.2p ad=68.4p ps=395.4u pd=382.8u
xmc5 nsq pcas nsq_top vdd sg13_hv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* cascode gate, one unit through an hv diode into 45 kohm
* The unit times the rppd gives a drop that tracks T, 0.76 V cold and 1.09 V hot, which offsets the
* hv device's falling Vsg and keeps every sg13_lv drain 0.5 V or more from vdd.
xmp6 ncas_top pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=17.2u pd=17.2u
xmc6 pcas pcas ncas_top vdd sg13_hv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xrpcas pcas gnd gnd rppd w=0.5u l=86u

* 1 pF to vdd keeps the mirror gate quiet and slows the loop below the helpers' poles
xcpg vdd pg cap_cmim w=26u l=26u

* PTAT cell, Delta Vbe of Nx 8 to Nx 1 over 2.7 kohm
* Vce 0.80 V at 2.375 V and -20 C, 0.68 V at 2.625 V and 85 C
xqa nac vb gnd gnd npn13G2 Nx=1
* Vce 0.79 V at 2.375 V and -20 C, 0.69 V at 2.625 V and 85 C
xqca na na nac gnd npn13G2 Nx=1
* Vce 0.80 V at 2.375 V and -20 C, 0.68 V at 2.625 V and 85 C
xqb nbc vb nptat gnd npn13G2 Nx=8
* Nx 8 lowers its Vbe, which lifts the collector of xqb by the drop across xrptat.
* Vce 0.83 V at 2.375 V and -20 C, 1.18 V at 2.625 V and 85 C
xqcb pg na nbc gnd npn13G2 Nx=8
xrptat nptat gnd gnd rppd w=1u l=10u

* PTAT cell beta helper, its collector a Vbe below vdd
* Vce 0.77 V at 2.375 V and -20 C, 1.27 V at 2.625 V and 85 C
xqh1 nh1 na vb gnd npn13G2 Nx=1
* Vce 0.80 V at 2.375 V and -20 C, 0.68 V at 2.625 V and 85 C
xqd1 vdd vdd nh1 gnd npn13G2 Nx=1
* 36 kohm draws about the cell current from the helper, so xqa sits near Vbe
xrbleed vb gnd gnd rppd w=1u l=140u

* start-up
* xmkick pulls the mirror gate while the cell is off. Once 20 uA flows, xmsense holds its gate low.
xrstart vdd nstart gnd rhigh w=0.5u l=180u
xmkick pg nstart gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsense nstart nsg gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* Hold cas_base low until the cell runs. With no sink current it rises to vdd, and Q1 then sits
* near 1.9 V Vce, where avalanche at 85 C drives its own base and keeps 1.6 mA flowing unbiased.
xmcasoff cas_base nstart gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* cascode base pull-down, 80 uA through a PTAT-tracking drop from vdd
* The drop follows I R of two rppd, near 0.45 V at tt and larger when hot, as Q1 Vbe falls.
* Vce 0.83 V at 2.375 V and -20 C, 0.75 V at 2.625 V and 85 C
xqd2 nsk nsk nsg gnd npn13G2 Nx=1
xmnd nsg nsg gnd gnd sg13_hv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=42.4u pd=42.4u
xmns cas_base nsg gnd gnd sg13_hv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=42.4u pd=42.4u
xrcas vdd cas_base gnd rppd w=1u l=13.3u
xccas cas_base gnd cap_cmim w=26u l=26u

* core mirror reference, 0.32 mA on Nx 1 against Q1's 5 mA on Nx 10
* xrdeg lifts core_base by the extra Vbe that Q1 needs at 1.6 times the reference's density.
* Its value is trimmed for 5 mA at tt and must be trimmed again whenever Q1's Nx or the mirror changes.
* Vce 0.75 V at 2.375 V and -20 C, 0.72 V at 2.625 V and 85 C
xqref nrc nrb nre gnd npn13G2 Nx=1
xrdeg nre gnd gnd rppd w=19u l=4.26u
* 32 kohm carries about 1/16 of Q1's base current, so its drop matches Q1's 2 kohm base feed
xrref core_base nrb gnd rppd w=0.5u l=60u
* diode instead of a cascode, so xqref sits a helper Vbe minus a diode Vbe below core_base
* Vce 0.86 V at 2.375 V and -20 C, 0.79 V at 2.625 V and 85 C
xqrc nref nref nrc gnd npn13G2 Nx=1

* core beta helper, collector a Vbe below vdd
* Its collector stays off cas_base, so Q1's base current adds nothing to the cascode base drop.
* Vce 0.70 V at 2.375 V and -20 C, 1.17 V at 2.625 V and 85 C
xqh2 nh2 nref core_base gnd npn13G2 Nx=1
* Vce 0.75 V at 2.375 V and -20 C, 0.69 V at 2.625 V and 85 C
xqd4 vdd vdd nh2 gnd npn13G2 Nx=1
xcbase core_base gnd cap_cmim w=26u l=26u

* detector bias, replica of the rectifier
* Nx 1 over 750 ohm at the PTAT unit sets the rectifier and its rest copy in the detector, each Nx 1
* over its own 750 ohm, at the unit current. Keep the three resistors identical, and change them together.
* Vce 0.78 V at 2.375 V and -20 C, 0.67 V at 2.625 V and 85 C
xqds nsq nsq det_bias gnd npn13G2 Nx=2
* Vce 0.79 V at 2.375 V and -20 C, 0.69 V at 2.625 V and 85 C
xqdr det_bias det_bias ndr gnd npn13G2 Nx=1
xrdr ndr gnd gnd rppd w=1u l=2.88u
xcdet det_bias gnd cap_cmim w=26u l=26u
.ends bias

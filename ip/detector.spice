* Detector
.subckt detector vdd vdd_lo rf det_bias det gnd

* collector tap
* 20 fF against about 6 fF at the base takes three quarters of the collector swing. The pair loads col
* with under 5 fF in series, about 2 fF more than a 5 fF tap, so the band moves by under 1%.
xctap rf nbase cap_cmim w=3.6u l=3.6u

* base feed
* 5 kohm is twenty times the base reactance at 28 GHz, so the tap is barely loaded.
xrbase nfeed nbase gnd rppd w=0.5u l=9u
xrfeed det_bias nfeed gnd rppd w=0.5u l=9u
xcfeed nfeed gnd cap_cmim w=12u l=12u

* squaring device, resting current set by det_bias
* Vce 0.90 V at 2.375 V and -20 C, 0.73 V at 2.625 V and 85 C
xqdet ncol nbase gnd gnd npn13G2 Nx=1

* load and two-pole filter to vdd_lo
* The filter returns to vdd_lo, the rail of the hold capacitor, so supply steps reach x and hold alike.
* Near 0.13 mA the diffusion capacitance is small, so more of the base swing reaches the junction.
xrload vdd_lo ncol gnd rppd w=1u l=10u
xcpole1 ncol vdd_lo cap_cmim w=11.8u l=11.8u
xrpole2 ncol det gnd rppd w=1u l=3.6u
xcpole2 det vdd_lo cap_cmim w=18u l=18u
.ends detector

* detector
.subckt detector vdd vdd_lo rf det_bias det gnd
.ends

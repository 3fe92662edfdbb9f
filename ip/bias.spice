* bias
.subckt bias vdd gnd core_base cas_base det_bias
.ends

* cascode
.subckt cascode base emit cas_base col gnd
.ends

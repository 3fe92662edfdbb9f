* ring_switch
.subckt ring_switch ring_a ring_b gate gnd
.ends

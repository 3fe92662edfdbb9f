* Coil models
* Every coil is an ideal L with a series R that sets its stated Q at 28 GHz (omega 1.759e11), and a
* shunt capacitance across its ends for its self-resonance.

* load coil and ground-shield ring
* load coil 370 pH at Q 15 and ring 150 pH at Q 10, coupled by 0.47
.subckt load_coil top col ring_a ring_b lload=370p lring=150p k=0.47 cload=5f cring=3f
lload top load_mid {lload}
rload load_mid col {1.759e11*lload/15}
cload top col {cload}
lring ring_a ring_mid {lring}
rring ring_mid ring_b {1.759e11*lring/10}
cring ring_a ring_b {cring}
kload lload lring {k}
.ends load_coil

* input match coil Lb, Q 15
.subckt base_coil a b l=420p c=5f
lcoil a mid {l}
rcoil mid b {1.759e11*l/15}
cshunt a b {c}
.ends base_coil

* emitter degeneration coil Le, Q 10
.subckt emitter_coil a b l=30p c=1f
lcoil a mid {l}
rcoil mid b {1.759e11*l/10}
cshunt a b {c}
.ends emitter_coil

* output match coil, Q 15
.subckt match_coil a b l=400p c=5f
lcoil a mid {l}
rcoil mid b {1.759e11*l/15}
cshunt a b {c}
.ends match_coil

* bank ground return, Q 10
* A floor of 1 fH stands in for lret = 0, which ngspice does not accept as an inductor.
.subckt return_coil a b l=30p c=1f
lcoil a mid {max(l, 1e-15)}
rcoil mid b {1.759e11*max(l, 1e-15)/10}
cshunt a b {c}
.ends return_coil

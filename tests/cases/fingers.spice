* three fingers of one switch, one drawn the other way round, a lone pmos and a capacitor
.subckt pair a b g gnd vdd
X0 a g b gnd sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 b g a gnd sg13_lv_nmos ad=0.30p pd=2.30u as=0.40p ps=2.40u w=2u l=0.13u pre_layout=0
X2 a g b gnd sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u pre_layout=0
X3 a b vdd vdd sg13_lv_pmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X4 a g b gnd sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
Cw0 a gnd 1.2e-15
.ends pair

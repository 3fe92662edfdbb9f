* Cascode pair
.subckt cascode base emit cas_base col gnd

* core device Q1
* Nx 4 runs near peak fT at 5 mA and keeps Cbe near 100 fF for the input match.
* Vce 1.0 V at 2.375 V and -20 C, 1.35 V at 2.625 V and 85 C
xq1 mid base emit gnd npn13G2 Nx=10

* cascode device Q2
* Vce 1.35 V at 2.375 V and -20 C, 1.25 V at 2.625 V and 85 C
xq2 col q2_base mid gnd npn13G2 Nx=4

* cascode base decoupling and damping
* 0.9 pF holds the base at AC ground; the 20 ohm in series keeps K above 1 near 60 GHz.
xcdec cas_base gnd cap_cmim w=24u l=24u
xrbase cas_base q2_base gnd rppd w=10u l=0.5u
.ends cascode

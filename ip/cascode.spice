* Cascode pair
.subckt cascode base emit cas_base col gnd

* core device Q1
* Nx 10 at 5 mA gives Cbe near 150 fF and halves rb, which widens the input match and lowers the noise figure.
* Vce 1.13 V at 2.375 V and -20 C, 1.26 V at 2.625 V and 85 C
xq1 mid base emit gnd npn13G2 Nx=10

* cascode device Q2
* Nx 4 keeps the collector capacitance on the load small.
* Vce 1.22 V at 2.375 V and -20 C, 1.33 V at 2.625 V and 85 C
xq2 col q2_base mid gnd npn13G2 Nx=4

* cascode base decoupling and damping
* 0.9 pF holds the base at AC ground, and 20 ohm in series damps the base loop.
* The sparams bench gives K above 28 without the resistor too, so it is margin for the drawn base wiring.
xcdec cas_base gnd cap_cmim w=24u l=24u
xrbase cas_base q2_base gnd rppd w=10u l=0.5u
.ends cascode

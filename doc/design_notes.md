# Design notes

These notes keep each design failure met while the first cut of the IP was built, with its cause and its fix, and the cost of the long runs. Every figure here comes from the schematic (no block is drawn yet) and names the run that made it.

## RF core

**Noise figure 5.4 dB at tt and 6.8 dB at ss_hot.** The base stopper and the cascode base resistor were drawn as rppd 0.5 um wide, which is about 200 ohm um, so the 5 ohm stopper was 50 ohm in series with the input. Widening the stopper to 40 um and the Q2 base resistor to 10 um brought the noise figure to 2.6 dB at tt (noise bench, `signoff sim signoff/lna.toml noise --corner tt`).

**S11 of -2.3 dB.** Q1 at Nx 4 was too capacitive at its input and Le too large for a 50 ohm real part. Q1 went to Nx 10 with Lb 420 pH and Le 30 pH, which gave S11 of -8.7 dB or better at every corner (sparams bench).

**Bank switch stress of 1.42 V.** The collector swung about 1.9 V at -20 dBm in the lower band, where the gain reached 19.8 dB, and the drain-bulk junction clamps the low side, so a lower drain bias does not help. A 100 ohm rppd across the ring switch, a bank ratio near 1.7 and a 500 ohm rppd across the load coil lowered the gain to 12 to 14 dB and the stress to 1.16 V at worst (stress bench, every corner).

**Best code at the ends of the bank.** The corner spread of the resonance is about 2.5 codes each way, so the best upper-band code is 0 at ss_hot and 7 at ff_cold with lret 0, and lret moves the best code by one at most. The bank is small against the collector capacitance. This is still open: the bank needs larger steps with the load coil retuned (sparams bench, gain of every code printed per corner).

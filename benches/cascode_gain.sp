Cascode pair gain at 28 GHz into a fixed load

* Q1 at 5 mA from an emitter current source, emitter grounded at RF
* The current source fixes the collector current at every corner, so the figure follows the devices and the wiring alone.
vdd vdd 0 {vdd}
iemit emit 0 5m
cemit emit 0 100p

* Q2 base near vdd - 0.45 V through 1 kohm, as the bias block sets it
* The feed resistor leaves the cell's own decoupling MIM to hold the base at RF ground.
vcas cas_src 0 {vdd-0.45}
rcas cas_src cas_base 1k

* Q1 base at 1.0 V through a choke, so the emitter sits near ground
vbase base_src 0 1.0
lbase base_src base 1u

* 50 ohm source at the base, 300 ohm load on the collector
* 300 ohm stands for the tank's resistance at resonance (Q of the load coil times its reactance).
vin in 0 dc 0 ac 1 portnum 1 z0 50
cin in base 10p
lcol vdd col 1u
cout col out 10p
vout out 0 dc 0 ac 0 portnum 2 z0 300

xpair base emit cas_base col 0 cascode

.control
op
let q1_vce = v(xpair.mid) - v(emit)
let q2_vce = v(col) - v(xpair.mid)
echo "bias: Q1 Vce $&q1_vce V, Q2 Vce $&q2_vce V, cas_base $&v(cas_base) V"
sp lin 1 28e9 28e9
let gain = db(S_2_1)
echo "gain_db = $&gain"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

Ring switch on resistance and off capacitance at 28 GHz

* ring_a grounded as in the RF core, 1 A of test current into ring_b
vlo vdd_lo 0 {vdd_lo}
vgate gate 0 {vdd_lo}
itest 0 ring_b dc 0 ac 1
* a DC path for ring_b, which the series MIM leaves floating
rdc ring_b 0 1g
xswitch 0 ring_b gate vdd_lo 0 ring_switch

.control
let omega = 2*pi*28e9

* gate at vdd_lo: the switch in series with its MIM
op
ac lin 1 28e9 28e9
let ron = real(v(ring_b))
echo "ron_ohm = $&ron"
set ron_value = "$&ron"

* gate at 0 V: capacitance across the open switch
alter vgate dc = 0
op
ac lin 1 28e9 28e9
let coff = imag(1/v(ring_b))/omega*1e15
echo "coff_ff = $&coff"

let product = $ron_value*coff
echo "ron_coff_fs = $&product"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

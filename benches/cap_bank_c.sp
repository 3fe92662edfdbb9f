Capacitor bank on and off capacitance at 28 GHz

* col driven with 1 V AC, bank_gnd on ground, code lines at vdd_lo or 0 through 1 kohm
vlo vdd_lo 0 {vdd_lo}
vcol col 0 dc 0 ac 1
vcode code_src 0 {vdd_lo}
rcode0 code_src code0 1k
rcode1 code_src code1 1k
rcode2 code_src code2 1k
xbank col code0 code1 code2 vdd_lo 0 cap_bank

.control
let omega = 2 * pi * 28e9

* every bit on
op
ac lin 1 28e9 28e9
let c_on = imag(-i(vcol)) / omega * 1e15
let q_on = imag(-i(vcol)) / real(-i(vcol))
echo "c_on_ff = $&c_on"
echo "q_on = $&q_on"
set on_value = "$&c_on"

* every bit off
alter vcode dc = 0
op
ac lin 1 28e9 28e9
let c_off = imag(-i(vcol)) / omega * 1e15
echo "c_off_ff = $&c_off"
let ratio = $on_value / c_off
let span = $on_value - c_off
echo "ratio = $&ratio"
echo "span_ff = $&span"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

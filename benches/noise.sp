RF core noise figure at 28 GHz

.param band=1 lret=30p
.include $ROOT/ip/rf_core.spice

* supplies through 0.1 ohm
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.1
vlo lo_src 0 {vdd_lo}
rlo lo_src vdd_lo 0.1

* switch gates at vdd_lo levels through 1 kohm, upper band
vring ring_src 0 {vdd_lo}
rring ring_src ring_gate 1k
vcode0 code0_src 0 0
rcode0 code0_src code0 1k
vcode1 code1_src 0 0
rcode1 code1_src code1 1k
vcode2 code2_src 0 0
rcode2 code2_src code2 1k

* 50 ohm source at 290 K and a noiseless 50 ohm load
* The source resistor is held at 290 K at every corner, so the noise figure keeps its standard reference.
vin src 0 dc 0 ac 1
rsource src rf_in 50 temp=16.85
rload rf_out 0 50 noisy=0

* RF core, detector loaded by the compare front end
xcore rf_in rf_out vdd vdd_lo ring_gate code0 code1 code2 det 0 rf_core lret={lret}
cdet det 0 1p

.control
op
let high = v(lo_src)
set high = "$&high"

* find the code of highest gain at 28 GHz
set best_gain = -1000
set best_code = -1
foreach code 0 1 2 3 4 5 6 7
  alter vcode0 dc = $high*($code%2)
  alter vcode1 dc = $high*(floor($code/2)%2)
  alter vcode2 dc = $high*floor($code/4)
  ac lin 1 28e9 28e9
  let gain = db(2*v(rf_out)/v(src))
  if gain > $best_gain
    set best_gain = "$&gain"
    set best_code = $code
  end
  destroy
end
echo "noise_code = $best_code"
echo "noise_gain_db = $best_gain"

* input-referred noise against 4kTR of the 290 K source
alter vcode0 dc = $high*($best_code%2)
alter vcode1 dc = $high*(floor($best_code/2)%2)
alter vcode2 dc = $high*floor($best_code/4)
noise v(rf_out) vin lin 1 28e9 28e9
setplot noise1
let source_psd = 4*1.380649e-23*290*50
let nf_db = 10*log10(inoise_spectrum^2/source_psd)
echo "nf_db = $&nf_db"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

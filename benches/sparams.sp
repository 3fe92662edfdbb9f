RF core S-parameters over band and code

.param band=1 lret=30p
.include $ROOT/ip/rf_core.spice

* supplies through 0.1 ohm
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.1
vlo lo_src 0 {vdd_lo}
rlo lo_src vdd_lo 0.1

* switch gates at vdd_lo levels through 1 kohm
vring ring_src 0 {vdd_lo}
rring ring_src ring_gate 1k
vcode0 code0_src 0 0
rcode0 code0_src code0 1k
vcode1 code1_src 0 0
rcode1 code1_src code1 1k
vcode2 code2_src 0 0
rcode2 code2_src code2 1k

* 50 ohm ports
vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 0 portnum 2 z0 50

* RF core, detector loaded by the compare front end
xcore rf_in rf_out vdd vdd_lo ring_gate code0 code1 code2 det 0 rf_core lret={lret}
cdet det 0 1p

.control
op
let high = v(lo_src)
let s11_worst = -1000
let k_least = 1000

* sweep 1 to 60 GHz in 250 MHz steps
* Points 93 and 114 are 24.25 and 29.5 GHz, 98 is 25.5 GHz and 108 is 28 GHz.
let band = 0
while band < 2
  alter vring dc = $&high*band
  let tone = 98 + 10*band
  let best_gain = -1000
  let best_code = -1
  let code = 0
  while code < 8
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4)
    alter vcode0 dc = $&high*bit0
    alter vcode1 dc = $&high*bit1
    alter vcode2 dc = $&high*bit2
    sp lin 237 1e9 60e9

    * input match and stability
    let s11_db = db(S_1_1)
    let s11_band = vecmax(s11_db[93,114])
    let delta = S_1_1*S_2_2 - S_1_2*S_2_1
    let kfactor = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
    let k_state = vecmin(kfactor)
    let gain = db(S_2_1[tone])
    let s11_worst = max(s11_worst, s11_band)
    let k_least = min(k_least, k_state)
    if gain > best_gain
      let best_gain = gain
      let best_code = code
    end

    * gain at the band tone
    let b = band
    let c = code
    echo "gain_b$&b""_c$&c""_db = $&gain"
    echo "state b$&b c$&c: s11 $&s11_band dB, k $&k_state"
    destroy
    let code = code + 1
  end
  echo "best_code_b$&b = $&best_code"
  let band = band + 1
end

let s11_db = s11_worst
let k_min = k_least
echo "s11_db = $&s11_db"
echo "k_min = $&k_min"
.endc
.end

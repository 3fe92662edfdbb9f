Compare path offset and polarity

.param per=4.0048n
.param det_rest=0.8
.param drop=0
.param det_sample={det_rest-drop}
.options method=gear reltol=1e-4

* supplies
vlo lo_src 0 {vdd_lo}
rlo lo_src vdd_lo 0.1

* detector output, about 1 kohm and its last filter capacitor
* After reset, det falls by drop and is sampled, then it ramps from +25 mV to -25 mV about that level at 0.5 mV a strobe.
vdet det_src 0 pwl(0 {det_rest} {6*per} {det_rest} {6*per+2n} {det_sample}
+ {10*per+0.5n} {det_sample} {10*per+1n} {det_sample+25m}
+ {12*per} {det_sample+25m} {212*per} {det_sample-25m}
+ {217*per} {det_sample-25m} {217*per+0.3n} {det_sample-3m}
+ {221*per} {det_sample-3m} {221*per+0.3n} {det_sample-47m})
rdet det_src det 1k
cdet det 0 1p

* logic outputs, 100 ps edges through 500 ohm
vreset reset_src 0 pwl(0 {vdd_lo} {6*per} {vdd_lo} {6*per+100p} 0)
vsample sample_src 0 pwl(0 0 {7*per} 0 {7*per+100p} {vdd_lo} {10*per} {vdd_lo} {10*per+100p} 0
+ {213*per} 0 {213*per+100p} {vdd_lo} {216*per} {vdd_lo} {216*per+100p} 0)
vswap swap_src 0 pwl(0 0 {219*per} 0 {219*per+100p} {vdd_lo} {221*per} {vdd_lo} {221*per+100p} 0
+ {223*per} 0 {223*per+100p} {vdd_lo})
vstrobe strobe_src 0 pulse(0 {vdd_lo} {12*per} 100p 100p {per-100p} {2*per})
rreset reset_src reset_in 500
rsample sample_src sample_in 500
rswap swap_src swap_in 500
rstrobe strobe_src strobe_in 500
rcode0 code0_in 0 500
rcode1 code1_in 0 500
rcode2 code2_in 0 500
rring ring_in 0 500

* compare path
xdrv vdd_lo 0 code0_in code1_in code2_in ring_in reset_in sample_in swap_in strobe_in
+ code0 code1 code2 ring_gate reset_x sample swap strobe reset_x_b sample_b swap_b drivers
xfe vdd_lo det reset_x sample swap x hold inp inn 0 reset_x_b sample_b swap_b sample_hold
xcmp vdd_lo inp inn strobe swap better 0 comparator

* bank and ring gate loads
cc0 code0 0 40f
cc1 code1 0 40f
cc2 code2 0 40f
cring ring_gate 0 100f

.control
save v(det) v(x) v(hold) v(better) v(strobe) v(vdd_lo) i(vlo) v(xfe.vref)
tran 20p 901.5n 0 50p
let per = 4.0048e-9
let vh = v(vdd_lo)[0]/2

* report the idle state
let idle_ua = -i(vlo)[0]*1e6
let vref_v = v(xfe.vref)[0]
echo "idle_ua = $&idle_ua"
echo "vref_v = $&vref_v"

* find the first strobe that reads better
let t_open = 10*per+0.2e-9
let t_ramp = 12*per
let t_end = 213*per
meas tran det_held find v(det) at=$&t_open
let tflip = -1
meas tran tflip when v(better)=$&vh rise=1 from=$&t_ramp to=$&t_end
if tflip < 0
  echo "offset: no decision flip within the +-25 mV ramp"
else
  let step = floor((tflip - t_ramp)/(2*per))
  let t_decide = t_ramp + 2*per*step + 0.3e-9
  meas tran det_flip find v(det) at=$&t_decide
  let offset_mv = (det_flip + 0.25e-3 - det_held)*1e3
  echo "offset_mv = $&offset_mv"
  let nrise = step + 1
  meas tran t_strobe when v(strobe)=$&vh rise=$&nrise
  let decision_ns = (tflip - t_strobe)*1e9
  echo "decision_ns = $&decision_ns"
end

* check polarity with x 20 mV above, then below hold, in both orders
let errors = 0
let expect = vector(4)
let expect[2] = 1
let expect[3] = 1
let cycle = 218
let n = 0
while n < 4
  let t_read = (cycle + 2*n)*per + 3.1e-9
  meas tran b_read find v(better) at=$&t_read
  let seen = b_read > vh
  if seen ne expect[n]
    let errors = errors + 1
  end
  let n = n + 1
end
let polarity_errors = errors
echo "polarity_errors = $&polarity_errors"
.endc
.end

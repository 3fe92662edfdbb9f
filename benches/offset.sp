Compare path offset and polarity

.param per=4.0048n
.param det_rest=0.8
.param drop=0
.param det_sample={det_rest-drop}
.param rail={vdd_lo}
.options method=gear reltol=1e-4

* supplies
vlo lo_src 0 {vdd_lo}
rlo lo_src vdd_lo 0.1

* detector output through about 1 kohm and its last filter capacitor, both on vdd_lo
* After reset, det falls by drop and is sampled. It then ramps from +30 mV to -30 mV about that level,
* 1 mV a strobe with swap low, returns, is sampled again and ramps at 2 mV a strobe with swap high.
* Last, det is sampled and steps 23 mV up, then down, which moves x by about 20 mV against hold.
vdet det_src vdd_lo pwl(0 {det_rest-rail} {6*per} {det_rest-rail} {6*per+2n} {det_sample-rail}
+ {10*per+0.5n} {det_sample-rail} {10*per+1n} {det_sample-rail+30m}
+ {12*per} {det_sample-rail+30m} {132*per} {det_sample-rail-30m}
+ {132*per+1n} {det_sample-rail} {137*per} {det_sample-rail} {137*per+1n} {det_sample-rail+30m}
+ {138*per} {det_sample-rail+30m} {198*per} {det_sample-rail-30m}
+ {203*per} {det_sample-rail-30m} {203*per+0.3n} {det_sample-rail-7m}
+ {207*per} {det_sample-rail-7m} {207*per+0.3n} {det_sample-rail-53m})
rdet det_src det 1k
xcdet det vdd_lo cap_cmim w=18u l=18u

* logic outputs, 100 ps edges through 500 ohm
vreset reset_src 0 pwl(0 {vdd_lo} {6*per} {vdd_lo} {6*per+100p} 0)
vsample sample_src 0 pwl(0 0 {7*per} 0 {7*per+100p} {vdd_lo} {10*per} {vdd_lo} {10*per+100p} 0
+ {133*per} 0 {133*per+100p} {vdd_lo} {136*per} {vdd_lo} {136*per+100p} 0
+ {199*per} 0 {199*per+100p} {vdd_lo} {202*per} {vdd_lo} {202*per+100p} 0)
vswap swap_src 0 pwl(0 0 {137*per} 0 {137*per+100p} {vdd_lo} {199*per} {vdd_lo} {199*per+100p} 0
+ {205*per} 0 {205*per+100p} {vdd_lo} {207*per} {vdd_lo} {207*per+100p} 0
+ {209*per} 0 {209*per+100p} {vdd_lo})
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
tran 20p 845.4n 0 50p
let per = 4.0048e-9
let vh = v(vdd_lo)[0]/2

* report the idle state
let idle_ua = -i(vlo)[0]*1e6
let vref_v = v(xfe.vref)[0]
echo "idle_ua = $&idle_ua"
echo "vref_v = $&vref_v"

* Read each decision 3.1 ns into its strobe, after it resolves and before the latch is cleared.
* Find the first strobe of each ramp that reads better, and refer it to det at the sample before.
let ramp_start = vector(2)
let ramp_start[0] = 12
let ramp_start[1] = 138
let sample_end = vector(2)
let sample_end[0] = 10
let sample_end[1] = 136
let steps = vector(2)
let steps[0] = 61
let steps[1] = 31
let step_mv = vector(2)
let step_mv[0] = 1
let step_mv[1] = 2
let found = vector(2)
let offsets = vector(2)
let order = 0
while order lt 2
  let t_held = sample_end[order]*per
  meas tran det_held find v(det) at=$&t_held
  let found[order] = 0
  let offsets[order] = 0
  let k = 0
  while k lt steps[order]
    let t_strobe = (ramp_start[order] + 2*k)*per
    let t_read = t_strobe + 3.1e-9
    meas tran b_read find v(better) at=$&t_read
    if found[order] eq 0
      if b_read gt vh
        meas tran det_flip find v(det) at=$&t_strobe
        let found[order] = 1
        let offsets[order] = (det_flip - det_held)*1e3 + step_mv[order]/2
        if k eq 0
          echo "offset: better at the first strobe of ramp $&order, offset clipped"
        end
      end
    end
    let k = k + 1
  end
  if found[order] eq 0
    echo "offset: no flip in ramp $&order, offset clipped"
    let t_last = (ramp_start[order] + 2*steps[order] - 2)*per
    meas tran det_last find v(det) at=$&t_last
    let offsets[order] = (det_last - det_held)*1e3 - step_mv[order]/2
  end
  let order = order + 1
end
let offset_mv = offsets[0]
let offset_swapped_mv = offsets[1]
let offset_mean_mv = (offsets[0] + offsets[1])/2
echo "offset_mv = $&offset_mv"
echo "offset_swapped_mv = $&offset_swapped_mv"
echo "offset_mean_mv = $&offset_mean_mv"

* check polarity with x 20 mV above, then below hold, in both orders
let expect = vector(4)
let expect[0] = 0
let expect[1] = 0
let expect[2] = 1
let expect[3] = 1
let errors = 0
let n = 0
while n lt 4
  let t_read = (204 + 2*n)*per + 3.1e-9
  meas tran b_read find v(better) at=$&t_read
  let seen = 0
  if b_read gt vh
    let seen = 1
  end
  if seen ne expect[n]
    let errors = errors + 1
  end
  let n = n + 1
end
let polarity_errors = errors
echo "polarity_errors = $&polarity_errors"
.endc
.end

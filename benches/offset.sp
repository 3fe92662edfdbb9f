Compare path offset, polarity, resolve time and hold droop

.param per=4.0048n
.param tlog=0.25n
.param det_rest=0.8
.param span_mv=6
.param step_mv=0.5
.param droop_ns=60
.param rail={vdd_lo}
.options method=gear reltol=1e-4

* search timing
* Reset ends 4 cycles into the run. Each code then takes a slot of 7 cycles: apply and settle in
* cycles 0 and 1, strobe in cycle 2, exchange in cycle 3, strobe again in cycle 4, and sample in
* cycles 5 and 6 only when the code is taken. Every line changes tlog after its clock edge.
.param slot={7*per}
.param t_code={4*per+tlog}
.param ramp_slots={2*span_mv/step_mv+1}
.param take_first={ramp_slots+1}
.param take_second={2*ramp_slots+3}
.param t_search={t_code+(take_second+1)*slot}
.param t_reset={t_search+slot}
.param t_done={t_reset+2*slot}

* supplies
vlo lo_src 0 {vdd_lo}
rlo lo_src vdd_lo 0.1

* detector output
* det holds one level for each slot. After reset it steps from span_mv above its resting level to
* span_mv below, step_mv a slot, with no sample. It then sits 20 mV above, and 20 mV below, where the
* code is taken and sampled. The same ramp and the same two slots follow about that new level.
* A second reset follows, and det falls 0.33 V and 0.165 V more in two taken slots, which leaves
* hold near 0.25 V below vref for the droop.
.func ramp_level(k) {k < 0 ? 0 : k < ramp_slots ? span_mv - k*step_mv : k < take_first ? 20 : k < take_first+1 ? -20
+ : k < take_second-1 ? span_mv - 20 - (k - take_first - 1)*step_mv : k < take_second ? 0 : -40}
bdet det_src vdd_lo v = det_rest - rail + 1m*ramp_level(floor((time - t_code)/slot))
+ - (time > t_reset ? 0.33 : 0) - (time > t_reset + slot ? 0.165 : 0)

* detector load, about 1 kohm and its last filter capacitor on vdd_lo
rdet det_src det 1k
xcdet det vdd_lo cap_cmim w=18u l=18u

* logic outputs, 100 ps edges through 500 ohm
* strobe is high in cycles 2 and 4 of every slot of a search, swap in cycles 3 and 4, and sample
* in cycles 5 and 6 of the taken slots.
vreset reset_src 0 pwl(0 {vdd_lo} {t_code} {vdd_lo} {t_code+100p} 0
+ {t_search} 0 {t_search+100p} {vdd_lo} {t_reset} {vdd_lo} {t_reset+100p} 0)
vfirst first 0 pulse(0 {vdd_lo} {t_code+2*per} 100p 100p {per-100p} {slot})
vsecond second 0 pulse(0 {vdd_lo} {t_code+4*per} 100p 100p {per-100p} {slot})
vexchange exchange 0 pulse(0 {vdd_lo} {t_code+3*per} 100p 100p {2*per-100p} {slot})
vequalise equalise 0 pulse(0 {vdd_lo} {t_code+5*per} 100p 100p {2*per-100p} {slot})
vsearch search 0 pwl(0 1 {t_search} 1 {t_search+100p} 0 {t_reset} 0 {t_reset+100p} 1 {t_done} 1 {t_done+100p} 0)
vtake take 0 pwl(0 0 {t_code+take_first*slot} 0 {t_code+take_first*slot+100p} 1
+ {t_code+(take_first+1)*slot} 1 {t_code+(take_first+1)*slot+100p} 0
+ {t_code+take_second*slot} 0 {t_code+take_second*slot+100p} 1
+ {t_search} 1 {t_search+100p} 0 {t_reset} 0 {t_reset+100p} 1 {t_done} 1 {t_done+100p} 0)
bstrobe strobe_src 0 v = (v(first) + v(second))*v(search)
bswap swap_src 0 v = v(exchange)*v(search)
bsample sample_src 0 v = v(equalise)*v(take)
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

* latch split, for the resolve time
bsplit split 0 v = abs(v(xcmp.outa) - v(xcmp.outb))

.csparam per={per}
.csparam tlog={tlog}
.csparam span_mv={span_mv}
.csparam step_mv={step_mv}
.csparam droop_ns={droop_ns}

.control
save v(det) v(x) v(hold) v(better) v(strobe) v(split) v(vdd_lo) i(vlo) v(xfe.vref)
let ramp_slots = 2*span_mv/step_mv + 1
let take_first = ramp_slots + 1
let take_second = 2*ramp_slots + 3
let t_done = (4 + 7*(take_second + 4))*per + tlog
let t_stop = t_done + 40e-9 + droop_ns*1e-9
echo "offset: two ramps of $&ramp_slots slots, droop over $&droop_ns ns, run to $&t_stop s"
tran 100p $&t_stop 0 200p
let vh = v(vdd_lo)[0]/2

* report the idle state
let idle_ua = -i(vlo)[0]*1e6
let vref_v = v(xfe.vref)[0]
echo "idle_ua = $&idle_ua"
echo "vref_v = $&vref_v"

* find the first better strobe of each ramp and order
* A decision is read 50 ps before the clock edge that ends its strobe cycle, where the logic
* samples it. The ramp after reset is referred to det during reset, the second one to det at
* the end of its sample. The two decisions that bracket each threshold lie within step_mv of it,
* and the slower of them gives the resolve time.
let ramp_start = vector(2)
let ramp_start[0] = 0
let ramp_start[1] = take_first + 1
let t_reference = vector(2)
let t_reference[0] = 4*per - 1e-9
let t_reference[1] = (4 + 7*take_first + 7)*per - 1e-9
let strobe_cycle = vector(2)
let strobe_cycle[0] = 2
let strobe_cycle[1] = 4
let offsets = 0*vector(4)
let resolve = 0*vector(8)
let ramp = 0
while ramp lt 2
  let t_ref = t_reference[ramp]
  meas tran det_ref find v(det) at=$&t_ref
  let order = 0
  while order lt 2
    let found = 0
    let row = 2*ramp + order
    let k = 0
    while k lt ramp_slots
      let t_edge = (4 + 7*(ramp_start[ramp] + k) + strobe_cycle[order])*per
      let t_read = t_edge + per - 50e-12
      meas tran b_read find v(better) at=$&t_read
      if found eq 0
        if b_read gt vh
          let found = 1
          let t_mid = t_edge + tlog + per/2
          meas tran det_flip find v(det) at=$&t_mid
          let offsets[row] = (det_flip - det_ref)*1e3 + step_mv/2
          let side = 0
          let sides = 2
          if k eq 0
            echo "offset: better in the first slot of ramp $&ramp order $&order, offset clipped"
            let sides = 1
          end
          while side lt sides
            let t_side = t_edge - 7*side*per
            meas tran t_up when v(strobe)=$&vh rise=1 td=$&t_side
            meas tran t_split when v(split)=$&vh rise=1 td=$&t_up
            let resolve[2*row + side] = (t_split - t_up)*1e9
            let side = side + 1
          end
        end
      end
      let k = k + 1
    end
    if found eq 0
      echo "offset: no better slot in ramp $&ramp order $&order, offset clipped"
      let offsets[row] = -span_mv - step_mv/2
    end
    let order = order + 1
  end
  let ramp = ramp + 1
end
let offset_reset_mv = offsets[0]
let offset_reset_swapped_mv = offsets[1]
let offset_mv = offsets[2]
let offset_swapped_mv = offsets[3]
* A code is taken only when det is below both thresholds of the second ramp.
let take_mv = offsets[2]
if offsets[3] lt take_mv
  let take_mv = offsets[3]
end
let resolve_ns = vecmax(resolve)
echo "offset_reset_mv = $&offset_reset_mv"
echo "offset_reset_swapped_mv = $&offset_reset_swapped_mv"
echo "offset_mv = $&offset_mv"
echo "offset_swapped_mv = $&offset_swapped_mv"
echo "take_mv = $&take_mv"
echo "resolve_ns = $&resolve_ns"

* check polarity 20 mV above, then below, after each ramp and in both orders
let errors = 0
let ramp = 0
while ramp lt 2
  let n = 0
  while n lt 4
    let check_slot = ramp_start[ramp] + ramp_slots + floor(n/2)
    let t_read = (5 + 7*check_slot + strobe_cycle[n - 2*floor(n/2)])*per - 50e-12
    meas tran b_read find v(better) at=$&t_read
    let seen = 0
    if b_read gt vh
      let seen = 1
    end
    if seen ne floor(n/2)
      let errors = errors + 1
    end
    let n = n + 1
  end
  let ramp = ramp + 1
end
let polarity_errors = errors
echo "polarity_errors = $&polarity_errors"

* check the last sample, taken from x about 0.17 V below hold
let t_settled = t_done - 0.1e-9
meas tran x_settled find v(x) at=$&t_settled
meas tran hold_settled find v(hold) at=$&t_settled
let sample_error_mv = abs(x_settled - hold_settled)*1e3
echo "sample_error_mv = $&sample_error_mv"

* measure the droop with every switch off, after the last sample has settled
let t_start = t_done + 40e-9
let t_end = t_start + droop_ns*1e-9
meas tran hold_start find v(hold) at=$&t_start
meas tran hold_end find v(hold) at=$&t_end
meas tran x_start find v(x) at=$&t_start
meas tran x_end find v(x) at=$&t_end
let droop_below_vref_mv = (vref_v - hold_start)*1e3
let hold_droop_uv = (hold_end - hold_start)*1e6
let difference_droop_uv = ((x_end - hold_end) - (x_start - hold_start))*1e6
echo "droop_below_vref_mv = $&droop_below_vref_mv"
echo "hold_droop_uv = $&hold_droop_uv"
echo "difference_droop_uv = $&difference_droop_uv"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

Compare path offset, polarity, resolve time and hold droop

.param per=4.0048n
.param tlog=0.95n
.param span_mv=7.5
.param step_mv=1.5
.param droop_ns=60
.param band=1
* Gear at the default reltol of 1e-3 read the thresholds of two mismatch samples at tt within
* 0.02 mV of reltol 1e-4, in 43% less CPU time, but the resolve time 0.2 ns early. The model bench,
* which takes the resolve time, runs this deck at reltol 1e-4.
.options method=gear

* start the operating point from the rails
* From all nodes at zero, the HBTs' self-heating gave NaN at the first iteration for one mismatch
* sample at tt, and gmin and source stepping then failed.
.nodeset v(vdd)={vdd} v(vdd_lo)={vdd_lo} v(det_lo)={vdd_lo}

* 1.5 mV steps over plus and minus 7.5 mV hold the 60 sampled runs at tt and ss_hot to 11 slots a
* ramp. The quantisation adds about 0.4 mV in quadrature to the sigma, which only raises it.

* search timing
* reset_x is high from the start, as while a band waits for its search, and falls with the
* second edge. Each code then takes a slot of 6 cycles: apply and settle in cycles 0 and 1, strobe
* from the middle of cycle 1 to the middle of cycle 2, exchange in cycles 3 and 4, strobe again from
* the middle of cycle 3 to the middle of cycle 4, and sample in cycle 5 only when the code is taken.
* Every line changes tlog after its clock edge, the routed clock-to-output of strobe that the search's
* co-simulation also uses. The search captures each decision at the falling edge that ends its strobe,
* so the comparator has a period less tlog.
.param reset_cycles=2
.param slot={6*per}
.param t_code={reset_cycles*per+tlog}
.param ramp_slots={2*span_mv/step_mv+1}
.param take_first={ramp_slots+1}
.param take_second={2*ramp_slots+3}
.param t_search={t_code+(take_second+1)*slot}
.param t_reset={t_search+slot}
.param t_done={t_reset+2*slot}
.param t_check={t_done+20n}

* supplies
* The detector's load returns through vdet_lo, so idle_ua reads the compare path alone.
vhi hi_src 0 {vdd}
rhi hi_src vdd 0.1
vlo lo_src 0 {vdd_lo}
rlo lo_src vdd_lo 0.1
vdet_lo vdd_lo det_lo 0

* detector at rest
* rf sits at vdd as the collector does with no tone, so det rests where the corner puts it.
xbias vdd 0 core_base cas_base det_bias bias
xdet vdd det_lo vdd det_bias det ring_gate 0 detector

* det steps
* det holds one level for each slot. After reset it steps from span_mv above rest to span_mv below,
* step_mv a slot, with no sample. It then sits 20 mV above, and 20 mV below, where the code is
* taken and sampled. The same ramp and the same two slots follow about that new level. A second
* reset follows, and det falls 0.33 V and 0.165 V more in two taken slots, which leaves hold well
* below vref for the droop.
.func ramp_level(k) {k < 0 ? 0 : k < ramp_slots ? span_mv - k*step_mv : k < take_first ? 20 : k < take_first+1 ? -20
+ : k < take_second-1 ? span_mv - 20 - (k - take_first - 1)*step_mv : k < take_second ? 0 : -40}
bstep step_v 0 v = 1m*ramp_level(floor((time - t_code)/slot))
+ - (time > t_reset ? 0.33 : 0) - (time > t_reset + slot ? 0.165 : 0)

* step current into det
* The level drives a copy of the detector's rsil load, and its current is mirrored into det, so the
* step follows the load over corners. A current sized for the typical load gave steps of only 0.7
* of the intended at ff_cold.
xrcopy step_v copy_end 0 rsil w=0.5u l=130u
vcopy copy_end 0 0
finject 0 det vcopy 1

* logic outputs, both polarities, 100 ps edges through 500 ohm
* strobe is high from the middle of cycle 1 to the middle of cycle 2, and from the middle of cycle 3
* to the middle of cycle 4, of every slot of a search, swap in cycles 3 and 4, and sample in cycle 5
* of the taken slots.
vreset reset_src 0 pwl(0 {vdd_lo} {t_code} {vdd_lo} {t_code+100p} 0
+ {t_search} 0 {t_search+100p} {vdd_lo} {t_reset} {vdd_lo} {t_reset+100p} 0)
vfirst first 0 pulse(0 {vdd_lo} {t_code+1.5*per} 100p 100p {per-100p} {slot})
vsecond second 0 pulse(0 {vdd_lo} {t_code+3.5*per} 100p 100p {per-100p} {slot})
vexchange exchange 0 pulse(0 {vdd_lo} {t_code+3*per} 100p 100p {2*per-100p} {slot})
vequalise equalise 0 pulse(0 {vdd_lo} {t_code+5*per} 100p 100p {per-100p} {slot})
vsearch search 0 pwl(0 1 {t_search} 1 {t_search+100p} 0 {t_reset} 0 {t_reset+100p} 1 {t_done} 1 {t_done+100p} 0)
vtake take 0 pwl(0 0 {t_code+take_first*slot} 0 {t_code+take_first*slot+100p} 1
+ {t_code+(take_first+1)*slot} 1 {t_code+(take_first+1)*slot+100p} 0
+ {t_code+take_second*slot} 0 {t_code+take_second*slot+100p} 1
+ {t_search} 1 {t_search+100p} 0 {t_reset} 0 {t_reset+100p} 1 {t_done} 1 {t_done+100p} 0)
vcheck check_src 0 pwl(0 0 {t_check} 0 {t_check+100p} {vdd_lo})
rcheck check_src check_in 500
bstrobe_b strobe_b_src 0 v = {vdd_lo} - (v(first) + v(second))*v(search)
bswap swap_src 0 v = v(exchange)*v(search)
bswap_b swap_b_src 0 v = {vdd_lo} - v(exchange)*v(search)
bsample sample_src 0 v = v(equalise)*v(take)
bsample_b sample_b_src 0 v = {vdd_lo} - v(equalise)*v(take)
breset_b reset_b_src 0 v = {vdd_lo} - v(reset_src)
rreset reset_src reset_in 500
rreset_b reset_b_src reset_in_b 500
rsample sample_src sample_in 500
rsample_b sample_b_src sample_in_b 500
rswap swap_src swap_in 500
rswap_b swap_b_src swap_in_b 500
rstrobe_b strobe_b_src strobe_in_b 500

* code 0, upper band
rcode0_b code0_in_b vdd_lo 500
rcode1_b code1_in_b vdd_lo 500
rcode2_b code2_in_b vdd_lo 500
bring_b ring_b_src 0 v = {vdd_lo*(1 - band)}
rring_b ring_b_src ring_in_b 500

* compare path
xdrv vdd_lo 0 code0_in_b code1_in_b code2_in_b ring_in_b strobe_in_b reset_in reset_in_b
+ sample_in sample_in_b swap_in swap_in_b check_in code0 code1 code2 ring_gate strobe reset_x reset_x_b
+ sample sample_b swap swap_b check_b drivers
xfe vdd_lo det reset_x sample swap x hold inp inn 0 reset_x_b sample_b swap_b check_b sample_hold
xcmp vdd_lo inp inn strobe swap better 0 comparator

* bank and ring switch gate loads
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
.csparam reset_cycles={reset_cycles}
.csparam band={band}

.control
save v(det) v(x) v(hold) v(better) v(strobe) v(split) v(vdd_lo) v(ring_gate) i(vlo) i(vdet_lo) v(xfe.vref)
let code_cycles = 6
let ramp_slots = 2*span_mv/step_mv + 1
let take_first = ramp_slots + 1
let take_second = 2*ramp_slots + 3
let t_done = (reset_cycles + code_cycles*(take_second + 4))*per + tlog
let t_stop = t_done + 41e-9 + droop_ns*1e-9
echo "offset: band $&band, two ramps of $&ramp_slots slots, droop over $&droop_ns ns, run to $&t_stop s"
tran 100p $&t_stop 0 200p
let vh = v(vdd_lo)[0]/2

* report the idle state
let idle_ua = -(i(vlo)[0] + i(vdet_lo)[0])*1e6
let det_load_ua = i(vdet_lo)[0]*1e6
let vref_v = v(xfe.vref)[0]
let det_rest_v = v(det)[0]
let ring_gate_v = v(ring_gate)[0]
echo "idle_ua = $&idle_ua"
echo "det_load_ua = $&det_load_ua"
echo "vref_v = $&vref_v"
echo "det_rest_v = $&det_rest_v"
echo "ring_gate_v = $&ring_gate_v"

* find the first better strobe of each ramp and order
* A decision is read 50 ps before the falling edge that ends its strobe, where the logic
* captures it, and det is read in the middle of that strobe. The ramp after reset is referred to
* det during reset, the second one to det at the end of its sample. The threshold lies halfway
* between det at the first better strobe and det at the same strobe one slot before, and the
* slower of those two decisions gives the resolve time.
let ramp_start = vector(2)
let ramp_start[0] = 0
let ramp_start[1] = take_first + 1
let t_reference = vector(2)
let t_reference[0] = reset_cycles*per - 1e-9
let t_reference[1] = (reset_cycles + code_cycles*(take_first + 1))*per - 1e-9
let strobe_cycle = vector(2)
let strobe_cycle[0] = 2
let strobe_cycle[1] = 4
let offsets = 0*vector(4)
let spans = 0*vector(4)
let resolve = 0*vector(8)
let clipped = 0
let clips = 0*vector(4)
let ramp = 0
while ramp lt 2
  let t_ref = t_reference[ramp]
  meas tran det_ref find v(det) at=$&t_ref
  let order = 0
  while order lt 2
    let row = 2*ramp + order
    let t_first = (reset_cycles + code_cycles*ramp_start[ramp] + strobe_cycle[order])*per + tlog
    let t_last = t_first + code_cycles*(ramp_slots - 1)*per
    meas tran det_first find v(det) at=$&t_first
    meas tran det_last find v(det) at=$&t_last
    let spans[row] = (det_first - det_last)*1e3
    let found = 0
    let k = 0
    while k lt ramp_slots
      let t_edge = (reset_cycles + code_cycles*(ramp_start[ramp] + k) + strobe_cycle[order])*per
      let t_read = t_edge + per/2 - 50e-12
      meas tran b_read find v(better) at=$&t_read
      if found eq 0
        if b_read gt vh
          let found = 1
          let t_mid = t_edge + tlog
          meas tran det_flip find v(det) at=$&t_mid
          let side = 0
          let sides = 2
          if k eq 0
            echo "offset: better in the first slot of ramp $&ramp order $&order, offset clipped"
            let clipped = clipped + 1
            let clips[row] = 1
            let sides = 1
            let t_next = t_mid + code_cycles*per
            meas tran det_next find v(det) at=$&t_next
            let offsets[row] = (1.5*det_flip - 0.5*det_next - det_ref)*1e3
          else
            let t_before = t_mid - code_cycles*per
            meas tran det_before find v(det) at=$&t_before
            let offsets[row] = ((det_flip + det_before)/2 - det_ref)*1e3
          end
          while side lt sides
            let t_side = t_edge - per/2 - code_cycles*side*per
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
      let clipped = clipped + 1
      let clips[row] = 1
      let t_before = t_last - code_cycles*per
      meas tran det_before find v(det) at=$&t_before
      let offsets[row] = (1.5*det_last - 0.5*det_before - det_ref)*1e3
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
let take_clipped = clips[2]
if offsets[3] lt take_mv
  let take_mv = offsets[3]
  let take_clipped = clips[3]
end
let resolve_ns = vecmax(resolve)
let ramp_span_mv = vecmin(spans)
let clipped_ramps = clipped
echo "offset_reset_mv = $&offset_reset_mv"
echo "offset_reset_swapped_mv = $&offset_reset_swapped_mv"
echo "offset_mv = $&offset_mv"
echo "offset_swapped_mv = $&offset_swapped_mv"
* A clipped threshold is only a bound, so take_mv is then left unprinted as a number, which fails the run
if take_clipped gt 0
  echo "take_mv = clipped"
else
  echo "take_mv = $&take_mv"
end
echo "resolve_ns = $&resolve_ns"
echo "ramp_span_mv = $&ramp_span_mv"
echo "clipped_ramps = $&clipped_ramps"

* check polarity 20 mV above, then below, after each ramp and in both orders
let errors = 0
let ramp = 0
while ramp lt 2
  let n = 0
  while n lt 4
    let check_slot = ramp_start[ramp] + ramp_slots + floor(n/2)
    let t_read = (reset_cycles + code_cycles*check_slot + strobe_cycle[n - 2*floor(n/2)] + 0.5)*per - 50e-12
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

* measure the tone check's step of x against hold with x and hold floating, a period after check rises,
* where the search raises the check's first strobe
let t_check = t_done + 20e-9
let t_before = t_check - 1e-9
let t_after = t_check + per
meas tran step_before find v(x) at=$&t_before
meas tran hold_before find v(hold) at=$&t_before
meas tran step_after find v(x) at=$&t_after
meas tran hold_after find v(hold) at=$&t_after
let check_step_mv = ((step_before - hold_before) - (step_after - hold_after))*1e3
echo "check_step_mv = $&check_step_mv"

* measure the droop with every switch off and check high, after the last sample has settled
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

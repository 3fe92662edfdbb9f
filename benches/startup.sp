Bias start-up, HBT collector-emitter voltages and low-voltage device stress
.include $ROOT/ip/rf_core.spice
.include $ROOT/ip/sample_hold.spice
.include $ROOT/ip/comparator.spice
.include $ROOT/ip/drivers.spice
.options method=gear reltol=1e-4

* ramped supplies, 200 ns from 0 V
vramp ramp_src 0 pwl(0 0 200n {vdd})
rramp ramp_src vdd 0.1
vramp_lo ramp_lo_src 0 pwl(0 0 200n {vdd_lo})
rramp_lo ramp_lo_src vdd_lo 0.1

* core from ramped supplies, ports terminated, switch gates from the drivers
xcore rf_in rf_out vdd vdd_lo ring_gate gate0 gate1 gate2 det 0 rf_core
rin rf_in 0 50
rout rf_out 0 50

* compare path and drivers, connected as at the top level
xhold vdd_lo det reset_x sample swap x hold inp inn 0 reset_x_b sample_b swap_b check_b sample_hold
xcompare vdd_lo inp inn strobe swap better 0 comparator
xdrive vdd_lo 0 code0_logic_b code1_logic_b code2_logic_b ring_logic_b strobe_logic_b reset_logic
+ reset_logic_b sample_logic sample_logic_b swap_logic swap_logic_b check_logic gate0 gate1 gate2 ring_gate
+ strobe reset_x reset_x_b sample sample_b swap swap_b check_b drivers
cbetter better 0 3f

* logic lines as the search holds them in reset
* Each line is vdd_lo times its gain, so it follows the ramp. The control section flips every gain
* for the other state: code 7, ring shorted, strobe high, reset low, sample, swap and check high.
elogic_code0 code0_logic_b 0 vdd_lo 0 1
elogic_code1 code1_logic_b 0 vdd_lo 0 1
elogic_code2 code2_logic_b 0 vdd_lo 0 1
elogic_ring ring_logic_b 0 vdd_lo 0 1
elogic_strobe strobe_logic_b 0 vdd_lo 0 1
elogic_reset reset_logic 0 vdd_lo 0 1
elogic_reset_b reset_logic_b 0 vdd_lo 0 0
elogic_sample sample_logic 0 vdd_lo 0 0
elogic_sample_b sample_logic_b 0 vdd_lo 0 1
elogic_swap swap_logic 0 vdd_lo 0 0
elogic_swap_b swap_logic_b 0 vdd_lo 0 1
elogic_check check_logic 0 vdd_lo 0 0

* steady supplies for the released copy
vheld held_src 0 {vdd}
rheld held_src vdd_held 0.1
vheld_lo held_lo_src 0 {vdd_lo}
rheld_lo held_lo_src vdd_lo_held 0.1

* core with the bias held at zero current, released at t = 0
* .ic without uic holds these nodes only while the operating point is solved, so nothing else is disturbed.
xheld rf_in_held rf_out_held vdd_held vdd_lo_held ring_held code0_held code1_held code2_held det_held 0 rf_core
rin_held rf_in_held 0 50
rout_held rf_out_held 0 50
rring_held ring_held 0 500
rcode0_held code0_held 0 500
rcode1_held code1_held 0 500
rcode2_held code2_held 0 500
.ic v(xheld.xbias.pg)={vdd} v(xheld.xbias.na)=0 v(xheld.xbias.vb)=0 v(xheld.xbias.nref)=0

* start the operating point from the rails
* The ramped supplies are at zero there, so every HBT of the ramped copy sits at zero bias, where the
* self-heating model gives NaN at the first iteration. With the planted short cascode resistor, gmin and
* source stepping then failed at ss_hot. A starting guess at the rails avoids that first evaluation,
* and the operating point still solves to the supplies at zero.
.nodeset v(vdd)={vdd} v(vdd_lo)={vdd_lo} v(vdd_held)={vdd} v(vdd_lo_held)={vdd_lo}

.control
* list every sg13_lv device of the circuit with its drain, gate, source and bulk
* The expanded listing names each kit device as n.<instance path>.nsg13_lv_nmos (or _pmos), so a device
* added to any block enters without a change here. The released copy repeats the core and is left out.
* The listing warns for every model line that it cuts short. The device lines read here stay whole.
listing e > lv_listing.txt
shell sh -c "grep -E ' : n[.][^ ]+[.]nsg13_lv_[np]mos ' lv_listing.txt | grep -v ' : n[.]xheld[.]' | sed -E 's/^ *[0-9]+ : n[.]([^ ]+)[.]nsg13_lv_[np]mos ([^ ]+) ([^ ]+) ([^ ]+) ([^ ]+) .*/\\1 \\2 \\3 \\4 \\5/' | nl -v 0 -w 1 -s ' ' > lv_devices.txt"

* write a script that saves their nodes
shell sh -c "echo '*ng_script' > lv_save.cir"
shell sh -c "cut -d ' ' -f 3-6 lv_devices.txt | tr ' ' '\\n' | sort -u | grep -vx 0 | sed -E 's/(.*)/save v(\\1)/' >> lv_save.cir"

* write a script that loads their terminal voltages at point lv_idx
shell sh -c "echo '*ng_script' > lv_terms.cir"
shell sh -c "grep -c . lv_devices.txt | sed -E 's/(.*)/let lv_count = \\1\\nlet lv_d = vector(\\1)\\nlet lv_g = vector(\\1)\\nlet lv_s = vector(\\1)\\nlet lv_b = vector(\\1)/' >> lv_terms.cir"
shell sh -c "sed -E 's/^([0-9]+) [^ ]+ ([^ ]+) ([^ ]+) ([^ ]+) ([^ ]+)/let lv_d[\\1] = v(\\2)[lv_idx]\\nlet lv_g[\\1] = v(\\3)[lv_idx]\\nlet lv_s[\\1] = v(\\4)[lv_idx]\\nlet lv_b[\\1] = v(\\5)[lv_idx]/' lv_devices.txt | sed -E 's/v[(]0[)][[]lv_idx[]]/0/' >> lv_terms.cir"
shell sh -c "cut -d ' ' -f 2 lv_devices.txt | paste -sd ' ' | sed -E 's/(.*)/set lv_names = ( \\1 )/' >> lv_terms.cir"

* Q1 current is read as the load coil's branch current, because the coil carries exactly the cascode's collector current
save v(vdd) v(vdd_lo) l.xcore.xload.lload#branch l.xheld.xload.lload#branch v(xcore.col)
+ v(xcore.xbias.pg) v(xcore.xbias.na) v(xcore.xbias.nac) v(xcore.xbias.vb) v(xcore.xbias.nbc)
+ v(xcore.xbias.nptat) v(xcore.xbias.nh1) v(xcore.xbias.nsk) v(xcore.xbias.nsg) v(xcore.xbias.nrc)
+ v(xcore.xbias.nre) v(xcore.xbias.nref) v(xcore.xbias.nh2) v(xcore.core_base) v(xcore.cas_base)
+ v(xcore.xbias.nsq) v(xcore.det_bias) v(xcore.xbias.ndr)
+ v(xcore.xamp.mid) v(xcore.emit) v(xcore.xdet.nc) v(xcore.xdet.ne) v(xcore.xdet.nm) v(xcore.xdet.nsink)
+ v(xcore.xdet.nr) v(xcore.xdet.ner)
source lv_save.cir
tran 0.5n 3u 0 1n

* find when both supplies reach 90 %
let vdd_end = v(vdd)[length(v(vdd))-1]
let vlo_end = v(vdd_lo)[length(v(vdd_lo))-1]
let vdd_90 = 0.9*vdd_end
let vlo_90 = 0.9*vlo_end
meas tran t_vdd when v(vdd)=$&vdd_90 rise=1
meas tran t_vlo when v(vdd_lo)=$&vlo_90 rise=1
let t_up = t_vdd
if t_vlo gt t_vdd
  let t_up = t_vlo
end

* settling of the ramped copy
let icore = l.xcore.xload.lload#branch
let last = length(icore) - 1
let final_ramp = icore[last]
let tol = 0.05*abs(final_ramp)
let n = last
while n gt 0
  if abs(icore[n] - final_ramp) gt tol
    break
  end
  let n = n - 1
end
let settle_ramp = time[n] - t_up
if settle_ramp lt 0
  let settle_ramp = 0
end

* settling of the released copy
let iheld = l.xheld.xload.lload#branch
let final_held = iheld[last]
let tol = 0.05*abs(final_held)
let n = last
while n gt 0
  if abs(iheld[n] - final_held) gt tol
    break
  end
  let n = n - 1
end
let settle_held = time[n]

let held_t0_ma = iheld[0]*1e3
echo "core_held_t0_ma = $&held_t0_ma"
let final_ma = final_ramp*1e3
let held_ma = final_held*1e3
echo "core_ma = $&final_ma"
echo "core_held_ma = $&held_ma"
if final_ramp gt 1e-3
  if final_held gt 1e-3
    let start_ns = settle_ramp*1e9
    if settle_held gt settle_ramp
      let start_ns = settle_held*1e9
    end
    let ramp_ns = settle_ramp*1e9
    let held_ns = settle_held*1e9
    echo "start_ramp_ns = $&ramp_ns"
    echo "start_held_ns = $&held_ns"
    echo "start_ns = $&start_ns"
  end
end

* largest settled Vce of every HBT: bias, cascode pair, detector
let vce = vector(18)
let vce[0] = v(xcore.xbias.nac)[last]
let vce[1] = v(xcore.xbias.na)[last] - v(xcore.xbias.nac)[last]
let vce[2] = v(xcore.xbias.nbc)[last] - v(xcore.xbias.nptat)[last]
let vce[3] = v(xcore.xbias.pg)[last] - v(xcore.xbias.nbc)[last]
let vce[4] = v(xcore.xbias.nh1)[last] - v(xcore.xbias.vb)[last]
let vce[5] = v(vdd)[last] - v(xcore.xbias.nh1)[last]
let vce[6] = v(xcore.xbias.nsk)[last] - v(xcore.xbias.nsg)[last]
let vce[7] = v(xcore.xbias.nrc)[last] - v(xcore.xbias.nre)[last]
let vce[8] = v(xcore.xbias.nref)[last] - v(xcore.xbias.nrc)[last]
let vce[9] = v(xcore.xbias.nh2)[last] - v(xcore.core_base)[last]
let vce[10] = v(vdd)[last] - v(xcore.xbias.nh2)[last]
let vce[11] = v(xcore.xbias.nsq)[last] - v(xcore.det_bias)[last]
let vce[12] = v(xcore.det_bias)[last] - v(xcore.xbias.ndr)[last]
let vce[13] = v(xcore.xdet.nc)[last] - v(xcore.xdet.ne)[last]
let vce[14] = v(xcore.xdet.nm)[last] - v(xcore.xdet.nsink)[last]
let vce[15] = v(xcore.xamp.mid)[last] - v(xcore.emit)[last]
let vce[16] = v(xcore.col)[last] - v(xcore.xamp.mid)[last]
let vce[17] = v(xcore.xdet.nr)[last] - v(xcore.xdet.ner)[last]
let vce_max_v = vecmax(vce)
let vce_min_v = vecmin(vce)
echo "vce_max_v = $&vce_max_v"
echo "vce_min_v = $&vce_min_v"
let q1_vce = vce[15]
let q2_vce = vce[16]
echo "q1_vce_v = $&q1_vce"
echo "q2_vce_v = $&q2_vce"

* largest terminal pair of every sg13_lv device, settled and with every gate and logic line flipped
* A pair whose two terminals both lie within the vdd_lo supply (0 to vdd_lo, 10 mV either side) cannot
* exceed that supply, which the specification sets at up to 1.26 V for these devices, inside the kit's
* 1.6 V limits. Such pairs are kept apart as lv_rail_pair_v, and every pair with a terminal outside
* the vdd_lo supply, such as the bias mirror's under vdd, is held in lv_pair_max_v.
* The running maxima are variables, which echo rounds to six digits, so a later pair must pass them
* by 10 uV to take their place.
set lv_pair_names = ( drain-source gate-source gate-drain drain-bulk source-bulk )
set lv_state_names = ( settled flipped )
set lv_max = 0
set lv_rail = 0
set lv_where = none
set lv_valid = 1
foreach state 1 2
  if $state eq 1
    let lv_idx = length(time) - 1
    let lv_rail_hi = v(vdd_lo)[lv_idx]
    let lv_core_ma = l.xcore.xload.lload#branch[lv_idx]*1e3
    set lv_core_settled = "$&lv_core_ma"
    source lv_terms.cir
  else
    * flip every logic line and repeat the start-up into the other state
    * A second start-up, not an operating point, sets the other state, because the operating point with
    * every line flipped failed at ss_cold and 2.375 V. reset first drops the settled run's solution,
    * so the second start-up's operating point begins as the first one's did, from the .nodeset guess:
    * begun from the settled solution, it failed gmin and source stepping at ss_hot and 2.625 V with the
    * planted short cascode resistor.
    reset
    foreach line code0 code1 code2 ring strobe reset sample_b swap_b
      alter elogic_$line gain = 0
    end
    foreach line reset_b sample swap check
      alter elogic_$line gain = 1
    end
    tran 0.5n 1.5u 0 1n
    let lv_idx = length(time) - 1
    let lv_rail_hi = v(vdd_lo)[lv_idx]
    let lv_core_ma = l.xcore.xload.lload#branch[lv_idx]*1e3
    source lv_terms.cir
    * a run whose bias did not start would read a wrong state, so it gives no figure
    if abs(lv_core_ma - $lv_core_settled) gt 0.05*abs($lv_core_settled)
      set lv_valid = 0
      echo "lv pairs: the flipped run carries $&lv_core_ma mA in Q1 against $lv_core_settled mA settled"
    end
  end
  compose lv_first values 0 1 1 0 2
  compose lv_second values 2 2 0 3 3
  let lv_terminal = vector(4)
  set lv_state_max = 0
  set lv_state_where = none
  let k = 0
  while k lt lv_count
    let lv_terminal[0] = lv_d[k]
    let lv_terminal[1] = lv_g[k]
    let lv_terminal[2] = lv_s[k]
    let lv_terminal[3] = lv_b[k]
    let j = 0
    while j lt 5
      let lv_a = lv_terminal[lv_first[j]]
      let lv_b_node = lv_terminal[lv_second[j]]
      let lv_v = abs(lv_a - lv_b_node)
      let lv_on_rail = (lv_a gt -0.01) and (lv_a lt lv_rail_hi + 0.01) and (lv_b_node gt -0.01) and (lv_b_node lt lv_rail_hi + 0.01)
      if lv_on_rail
        if lv_v gt $lv_rail + 1e-5
          set lv_rail = "$&lv_v"
        end
      else
        if lv_v gt $lv_state_max + 1e-5
          set lv_state_max = "$&lv_v"
          let lv_pick = k + 1
          let lv_pair_pick = j + 1
          set device = "$&lv_pick"
          set pair = "$&lv_pair_pick"
          set lv_state_where = "$lv_names[$device] $lv_pair_names[$pair]"
        end
      end
      let j = j + 1
    end
    let k = k + 1
  end
  echo "lv pairs: $lv_state_names[$state] state, largest $lv_state_max V at $lv_state_where"
  if $lv_state_max gt $lv_max
    set lv_max = $lv_state_max
    set lv_where = "$lv_state_where, $lv_state_names[$state] state"
  end
end
echo "lv pairs: $&lv_count sg13_lv devices, largest $lv_max V at $lv_where, largest within the vdd_lo supply $lv_rail V"
if $lv_valid eq 1
  echo "lv_pair_max_v = $lv_max"
  echo "lv_rail_pair_v = $lv_rail"
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

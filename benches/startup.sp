Bias start-up and HBT collector-emitter voltages
.include $ROOT/ip/rf_core.spice
.options method=gear reltol=1e-4

* ramped supplies, 200 ns from 0 V
vramp ramp_src 0 pwl(0 0 200n {vdd})
rramp ramp_src vdd 0.1
vramp_lo ramp_lo_src 0 pwl(0 0 200n {vdd_lo})
rramp_lo ramp_lo_src vdd_lo 0.1

* core from ramped supplies, ports terminated and gates low
xcore rf_in rf_out vdd vdd_lo ring_gate code0 code1 code2 det 0 rf_core
rin rf_in 0 50
rout rf_out 0 50
rring ring_gate 0 500
rcode0 code0 0 500
rcode1 code1 0 500
rcode2 code2 0 500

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

.control
* Q1 current is read as the load coil's branch current, because the coil carries exactly the cascode's collector current
save v(vdd) v(vdd_lo) l.xcore.xload.lload#branch l.xheld.xload.lload#branch v(xcore.col)
+ v(xcore.xbias.pg) v(xcore.xbias.na) v(xcore.xbias.nac) v(xcore.xbias.vb) v(xcore.xbias.nbc)
+ v(xcore.xbias.nptat) v(xcore.xbias.nh1) v(xcore.xbias.nsk) v(xcore.xbias.nsg) v(xcore.xbias.nrc)
+ v(xcore.xbias.nre) v(xcore.xbias.nref) v(xcore.xbias.nh2) v(xcore.core_base) v(xcore.cas_base)
+ v(xcore.xbias.nsq) v(xcore.det_bias) v(xcore.xbias.ndr)
+ v(xcore.xamp.mid) v(xcore.emit) v(xcore.xdet.nc) v(xcore.xdet.ne) v(xcore.xdet.nm) v(xcore.xdet.nsink)
tran 0.5n 3u 0 1n

* find when both supplies reach 90 %
let vdd_end = v(vdd)[length(v(vdd))-1]
let vlo_end = v(vdd_lo)[length(v(vdd_lo))-1]
let vdd_90 = 0.9*vdd_end
let vlo_90 = 0.9*vlo_end
meas tran t_vdd when v(vdd)=$&vdd_90 rise=1
meas tran t_vlo when v(vdd_lo)=$&vlo_90 rise=1
let t_up = t_vdd
if t_vlo > t_vdd
  let t_up = t_vlo
end

* settling of the ramped copy
let icore = l.xcore.xload.lload#branch
let last = length(icore) - 1
let final_ramp = icore[last]
let tol = 0.05*abs(final_ramp)
let n = last
while n > 0
  if abs(icore[n] - final_ramp) > tol
    break
  end
  let n = n - 1
end
let settle_ramp = time[n] - t_up
if settle_ramp < 0
  let settle_ramp = 0
end

* settling of the released copy
let iheld = l.xheld.xload.lload#branch
let final_held = iheld[last]
let tol = 0.05*abs(final_held)
let n = last
while n > 0
  if abs(iheld[n] - final_held) > tol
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
if final_ramp > 1e-3
  if final_held > 1e-3
    let start_ns = settle_ramp*1e9
    if settle_held > settle_ramp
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
let vce = vector(17)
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
let vce_max_v = vecmax(vce)
let vce_min_v = vecmin(vce)
echo "vce_max_v = $&vce_max_v"
echo "vce_min_v = $&vce_min_v"
let q1_vce = vce[15]
let q2_vce = vce[16]
echo "q1_vce_v = $&q1_vce"
echo "q2_vce_v = $&q2_vce"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

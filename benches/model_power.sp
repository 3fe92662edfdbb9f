Coarse-band LNA detector level and output against input power for the model

.param band=1 lret=30p code=3
.param ftone=28g
.param p_first=-43 p_step=4 steps=10 p_settle=-35
.param dwell=4n edge=0.2n t_release=0.3n t_sweep=1n
.param points=16

* Trapezoidal steps of a 16th of the period answer a tone as the circuit would at a slightly higher
* frequency, so the source is pre-warped (as in the calibration's search deck).
.param fsource={ftone * points / 3.14159265358979 * atan(3.14159265358979 / points)}

* tone, a staircase from p_first
* Each step ramps over edge from the level before it, in dB, and the first from nothing.
.func emf_dbm(p) {sqrt(400 * pow(10, (p - 30) / 10))}
.func step_index(t) {floor((t - t_sweep) / dwell)}
.func sweep_dbm(t) {p_first + p_step * max(0, step_index(t) - 1 + min(1, (t - t_sweep - step_index(t) * dwell) / edge))}
.func envelope(t) {t < t_sweep ? 0 : t < t_sweep + edge ? (t - t_sweep) / edge * emf_dbm(p_first) : emf_dbm(sweep_dbm(t))}
btone tone_source 0 v = envelope(time) * sin(2 * 3.14159265358979 * fsource * time)
rtone tone_source rf_in 50
rload rf_out 0 50

* supplies
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.1
vvdd_lo vdd_lo_source 0 dc {vdd_lo}
rvdd_lo vdd_lo_source vdd_lo 0.1

* ring and code gates at vdd_lo levels through 1 kohm
vring ring_source 0 dc {band * vdd_lo}
rring ring_source ring_gate 1k
vcode0 code0_source 0 dc {vdd_lo * (code - 2 * floor(code / 2))}
rcode0 code0_source code0 1k
vcode1 code1_source 0 dc {vdd_lo * (floor(code / 2) - 2 * floor(code / 4))}
rcode1 code1_source code1 1k
vcode2 code2_source 0 dc {vdd_lo * floor(code / 4)}
rcode2 code2_source code2 1k

* compare front end on det, x released before the tone
* x floats as in a search, so det carries the coupling capacitor in series with x alone. Reset holds
* x at vref for the operating point, where a floating x has no DC path.
vreset reset_source 0 pwl(0 {vdd_lo} {t_release} {vdd_lo} {t_release + 100p} 0)
vreset_b reset_b_source 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd_lo})
rreset reset_source reset_x 500
rreset_b reset_b_source reset_x_b 500
rsample sample 0 500
rsample_b sample_b vdd_lo 500
rswap swap 0 500
rswap_b swap_b vdd_lo 500

xcore rf_in rf_out vdd vdd_lo ring_gate code0 code1 code2 det 0 rf_core lret={lret}
xhold vdd_lo det reset_x sample swap x hold inp inn 0 reset_x_b sample_b swap_b vdd_lo sample_hold

* output against the source in quadrature
bout_i out_i 0 v = v(rf_out) * sin(2 * 3.14159265358979 * fsource * time)
bout_q out_q 0 v = v(rf_out) * cos(2 * 3.14159265358979 * fsource * time)

* parameters read back in the control section
vprobe_ftone probe_ftone 0 dc {ftone}
vprobe_fsource probe_fsource 0 dc {fsource}
vprobe_code probe_code 0 dc {code}
vprobe_band probe_band 0 dc {band}
vprobe_first probe_first 0 dc {p_first}
vprobe_step probe_step 0 dc {p_step}
vprobe_steps probe_steps 0 dc {steps}
vprobe_dwell probe_dwell 0 dc {dwell}
vprobe_edge probe_edge 0 dc {edge}
vprobe_settle probe_settle 0 dc {p_settle}
vprobe_sweep probe_sweep 0 dc {t_sweep}
vprobe_points probe_points 0 dc {points}

.control
save v(det) v(out_i) v(out_q)
let tone = @vprobe_ftone[dc]
let fsource = @vprobe_fsource[dc]
let first = @vprobe_first[dc]
let step = @vprobe_step[dc]
let steps = @vprobe_steps[dc]
let dwell = @vprobe_dwell[dc]
let edge = @vprobe_edge[dc]
let p_settle = @vprobe_settle[dc]
let t_sweep = @vprobe_sweep[dc]
let t_end = t_sweep + steps * dwell
let step_limit = 1 / (@vprobe_points[dc] * tone)
tran 10p $&t_end 0 $&step_limit

let tone_ghz = tone / 1e9
let band = @vprobe_band[dc]
let code = @vprobe_code[dc]
let lret_ph = @l.xcore.xret.lcoil[inductance] * 1e12
echo "power_tone_ghz = $&tone_ghz"
echo "power_band = $&band"
echo "power_code = $&code"
echo "power_lret_ph = $&lret_ph"

* quiet level before the tone
let t_quiet = t_sweep - 0.5n
meas tran quiet_v avg v(det) from=$&t_quiet to=$&t_sweep
echo "quiet_v = $&quiet_v"

* level and output over the last 20 carrier periods of every step
let span = 20 / fsource
let levels = vector(steps)
let k = 0
while k lt steps - 0.5
  let t_stop = t_sweep + (k + 1) * dwell
  let t_start = t_stop - span
  meas tran level avg v(det) from=$&t_start to=$&t_stop
  meas tran part_i integ v(out_i) from=$&t_start to=$&t_stop
  meas tran part_q integ v(out_q) from=$&t_start to=$&t_stop
  let levels[k] = level
  let amplitude = 2 * sqrt(part_i^2 + part_q^2) / span
  let pin_dbm = first + k * step
  let pout_dbm = 10 * log10(amplitude^2 / 100) + 30
  echo "pin{$&k}_dbm = $&pin_dbm"
  echo "pout{$&k}_dbm = $&pout_dbm"
  echo "det{$&k}_v = $&level"
  let k = k + 1
end

* settling into the p_settle step
* The area under the settling error over the step is the time constant of a single pole, once the
* half of the ramp is taken off.
let k = floor((p_settle - first) / step + 0.5)
let t_start = t_sweep + k * dwell
let t_stop = t_start + dwell
meas tran settle_area integ v(det) from=$&t_start to=$&t_stop
let tau_ns = ((settle_area - levels[k] * dwell) / (levels[k - 1] - levels[k]) - edge / 2) * 1e9
echo "settle_dbm = $&p_settle"
echo "tau_ns = $&tau_ns"
echo "power_steps = $&steps"
let points = length(time)
echo "power_points = $&points"
.endc
.end

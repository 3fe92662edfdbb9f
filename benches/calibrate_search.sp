Coarse-band LNA calibration search

* band tone and timing
* From the operating point the tone is on at once and rst_n rises 3 ns later. x and hold stay at vref
* through the reset cycles, which gives the detector about 20 ns to settle on the tone.
* From zero supplies (power_up 1) rst_n rises 300 ns after both rails pass 90% of a 50 ns ramp, 5 ns
* before the datasheet's wait from their final value ends, and the tone starts 20 ns before it.
.param ftone = {band > 0.5 ? 28g : 25.5g}

* The trapezoidal rule at a fixed step h answers a tone f as the circuit would at (2/h) tan(pi f h),
* 2.3% high at a 12th of the period, which on the flank of the tank reads tenths of a dB off the sp gain.
* With the step fixed, the source is pre-warped so that the circuit responds as at ftone. From zero
* supplies truncation error sets the step, so the tone is left as it is there.
.param fsource = {power_up > 0.5 ? ftone : ftone * period_points / 3.14159265358979 * atan(3.14159265358979 / period_points)}
.param clock_period = {1 / clock}
.param t_release = {power_up > 0.5 ? 345n : 3n}
.param t_tone = {power_up > 0.5 ? t_release - 20n : 0}
.param emf = 11.25m

* supplies, up at the operating point or ramped from zero to 90% at 45 ns
vvdd vdd_source 0 pwl(0 {power_up > 0.5 ? 0 : vdd} 50n {vdd})
rvdd vdd_source vdd 0.1
vvdd_lo vdd_lo_source 0 pwl(0 {power_up > 0.5 ? 0 : vdd_lo} 50n {vdd_lo})
rvdd_lo vdd_lo_source vdd_lo 0.1

* start the operating point from the rails
* From all nodes at zero, the HBTs' self-heating gave NaN at the first iteration for one mismatch
* sample of the offset bench, and gmin and source stepping then failed.
.nodeset v(vdd)={power_up > 0.5 ? 0 : vdd} v(vdd_lo)={power_up > 0.5 ? 0 : vdd_lo}

* clock, reset and band pins
vclk clk_source 0 pulse(0 {vdd_lo} {clock_period / 2} 100p 100p {clock_period / 2 - 100p} {clock_period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd_lo})
rrst rst_source rst_n 1k
vband band_source 0 dc {band * vdd_lo}
rband band_source band 1k

* -35 dBm tone from 50 ohm into a 50 ohm load
vtone tone_source 0 sin(0 {emf} {fsource} {t_tone})
rtone tone_source rf_in 50
rload rf_out 0 50

* pin loads
cdone done 0 5f
ccal_fail cal_fail 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f

xlna rf_in rf_out vdd vdd_lo band clk rst_n done cal_fail code0 code1 code2 0 lna_top lret={lret}

* lines that the logic holds in reset
* d_cosim presents zeros at the operating point, and the drivers take most lines inverted, so every
* driver output is set to its reset level there, as after a long reset. From zero supplies every
* node starts at 0.
.param held = {power_up > 0.5 ? 0 : vdd_lo}
.ic v(xlna.xanalog.ring_gate)={power_up > 0.5 ? 0 : band * vdd_lo}
+ v(xlna.xanalog.gate0)=0 v(xlna.xanalog.gate1)=0 v(xlna.xanalog.gate2)=0 v(xlna.xanalog.strobe)=0
+ v(xlna.xanalog.reset_x)={held} v(xlna.xanalog.reset_x_b)=0
+ v(xlna.xanalog.sample)=0 v(xlna.xanalog.sample_b)={held}
+ v(xlna.xanalog.swap)=0 v(xlna.xanalog.swap_b)={held}

* output against the tone in quadrature
bout_i out_i 0 v = v(rf_out) * sin(2 * pi * fsource * time)
bout_q out_q 0 v = v(rf_out) * cos(2 * pi * fsource * time)

* parameters read back in the control section
vprobe_ftone probe_ftone 0 dc {ftone}
vprobe_fsource probe_fsource 0 dc {fsource}
vprobe_vdd_lo probe_vdd_lo 0 dc {vdd_lo}
vprobe_emf probe_emf 0 dc {emf}
vprobe_clock probe_clock 0 dc {clock}
vprobe_release probe_release 0 dc {t_release}
vprobe_power_up probe_power_up 0 dc {power_up}
vprobe_points probe_points 0 dc {period_points}
vprobe_record probe_record 0 dc {record}

.control
save v(rst_n) v(done) v(cal_fail) v(code0) v(code1) v(code2) i(vvdd) i(vvdd_lo) v(out_i) v(out_q)

* keep the compare path's nodes for a record of the run
if @vprobe_record[dc] > 0.5
  save v(xlna.xanalog.det) v(xlna.xanalog.x) v(xlna.xanalog.hold) v(xlna.xanalog.strobe)
end

* run to 2.2 ns after done, with a step of a 12th of the carrier period
* With the source pre-warped, a 12th against a 16th at tt (upper band, 30 pH) gave the same code and
* cycles, 0.034 dB more gain at rf_out (0.031 dB from the sp gain against 0.003) and a fifth less
* CPU time. A 16th against a 20th had moved the gain by 0.007 dB, and without pre-warping a 20th
* against a 25th by up to 0.023 dB.
* From zero supplies, truncation error alone sets the step, with trtol back at 1, so the 325 ns before
* the tone take few points. With the tone on it gives steps near a 25th of the carrier period.
* The deck runs no operating point of its own, since the search's co-simulation cannot restart.
let tone = @vprobe_ftone[dc]
let rail_lo = @vprobe_vdd_lo[dc]
let tone_emf = @vprobe_emf[dc]
let clock_hz = @vprobe_clock[dc]
let t_release = @vprobe_release[dc]
let lret_ph = @l.xlna.xanalog.xcore.xret.lcoil[inductance] * 1e12
let step_limit = 1 / (@vprobe_points[dc] * tone)
let t_limit = t_release + 100 / clock_hz + 2.2n
let half = rail_lo / 2
if @vprobe_power_up[dc] > 0.5
  let step_limit = 1n
  set xtrtol=1
end

* stop when done rises, then run on for 2.2 ns
* A search takes 52 cycles when code 7 falls short of the best and 57 when code 0 is checked too, so
* the run stops on done instead of a fixed count. A search that never ends runs to 100 cycles, and
* its measures below then fail the run.
stop when v(done) > $&half
tran 10p $&t_limit 0 $&step_limit
let t_stopped = time[length(time) - 1]
if t_stopped < t_limit - 1p
  delete all
  let t_end = t_stopped + 2.2n
  stop when time > $&t_end
  resume
end
delete all

let tone_ghz = tone / 1e9
let source_ghz = @vprobe_fsource[dc] / 1e9
let clock_mhz = clock_hz / 1e6
echo "tone_ghz = $&tone_ghz"
echo "source_ghz = $&source_ghz"
echo "lret_ph = $&lret_ph"
echo "clock_mhz = $&clock_mhz"

* cycles from rst_n to done
meas tran t_rise when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1 td=$&t_rise
let cal_cycles = (t_done - t_rise) * clock_hz
echo "cal_cycles = $&cal_cycles"

* applied code after done
let t_read = t_done + 1n
meas tran level0 find v(code0) at=$&t_read
meas tran level1 find v(code1) at=$&t_read
meas tran level2 find v(code2) at=$&t_read
let chosen = (level0 gt half) + 2 * (level1 gt half) + 4 * (level2 gt half)
echo "cal_code = $&chosen"

* gain at rf_out and current of both rails over 20 carrier periods after done
let span = 20 / @vprobe_fsource[dc]
let t_stop = t_read + span
meas tran part_i integ v(out_i) from=$&t_read to=$&t_stop
meas tran part_q integ v(out_q) from=$&t_read to=$&t_stop
let amplitude = 2 * sqrt(part_i^2 + part_q^2) / span
let cal_gain_db = 20 * log10(2 * amplitude / tone_emf)
echo "cal_gain_db = $&cal_gain_db"
meas tran i_core avg i(vvdd) from=$&t_read to=$&t_stop
meas tran i_low avg i(vvdd_lo) from=$&t_read to=$&t_stop
let supply_ma = -1000 * (i_core + i_low)
echo "supply_ma = $&supply_ma"
meas tran fail_level find v(cal_fail) at=$&t_read
let cal_fail = fail_level gt half
echo "cal_fail = $&cal_fail"

let points = length(time)
echo "tran_points = $&points"

* write the record
if @vprobe_record[dc] > 0.5
  set wr_singlescale
  set wr_vecnames
  wrdata calibration.txt v(rst_n) v(done) v(code0) v(code1) v(code2) v(xlna.xanalog.det) v(xlna.xanalog.x) v(xlna.xanalog.hold) v(xlna.xanalog.strobe)
end
.endc
.end

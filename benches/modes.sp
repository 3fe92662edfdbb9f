Coarse-band LNA band changes from the operating point
.include $ROOT/ip/lna_top.spice

* tones inside their bands, placed so that the two bands store different codes
.param tone0 = 25g
.param tone1 = 28.5g
.param emf = 11.25m

* step of a 12th of the higher tone's period, as in the calibrate bench
* The trapezoidal rule at a fixed step h answers a tone f as the circuit would at tan(pi f h) / (pi h),
* so each source is pre-warped to atan(pi f h) / (pi h), and the circuit responds as at its tone.
.param points = 12
.param h_step = {1 / (points * tone1)}
.param source0 = {atan(3.14159265358979 * tone0 * h_step) / (3.14159265358979 * h_step)}
.param source1 = {atan(3.14159265358979 * tone1 * h_step) / (3.14159265358979 * h_step)}
.param clock_period = {1 / 249.7meg}

* sequence
* The band 1 search starts from reset and is changed to band 0 during code 2. Band 0 then searches,
* band 1 searches again from code 0, and band 0 returns with both tones off.
.param t_release = 3n
.param t_change0 = {t_release + 14 * clock_period}
* A search takes at most 57 cycles from its start, so each band gets 62.
.param t_change1 = {t_change0 + 62 * clock_period}
.param t_return = {t_change1 + 62 * clock_period}
.param t_end = {t_return + 8 * clock_period}

* supplies, up at the operating point
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.1
vvdd_lo vdd_lo_source 0 dc {vdd_lo}
rvdd_lo vdd_lo_source vdd_lo 0.1

* clock, reset and band pins
vclk clk_source 0 pulse(0 {vdd_lo} {clock_period / 2} 100p 100p {clock_period / 2 - 100p} {clock_period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd_lo})
rrst rst_source rst_n 1k
vband band_source 0 pwl(0 {vdd_lo} {t_change0} {vdd_lo} {t_change0 + 100p} 0
+ {t_change1} 0 {t_change1 + 100p} {vdd_lo} {t_return} {vdd_lo} {t_return + 100p} 0)
rband band_source band 1k

* -35 dBm tone of the band on the pin, none after the return
venv0 env0 0 pwl(0 0 {t_change0} 0 {t_change0 + 100p} 1 {t_change1} 1 {t_change1 + 100p} 0)
venv1 env1 0 pwl(0 1 {t_change0} 1 {t_change0 + 100p} 0 {t_change1} 0 {t_change1 + 100p} 1
+ {t_return} 1 {t_return + 100p} 0)
btone tone_source 0 v = emf * (v(env0) * sin(2 * pi * source0 * time) + v(env1) * sin(2 * pi * source1 * time))
rtone tone_source rf_in 50
rload rf_out 0 50

* pin loads
cdone done 0 5f
ccal_fail cal_fail 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f

xlna rf_in rf_out vdd vdd_lo band clk rst_n done cal_fail code0 code1 code2 0 lna_top

* lines that the logic holds in reset
* d_cosim presents zeros at the operating point, and the drivers take most lines inverted, so every
* driver output is set to its reset level there, as after a long reset.
.ic v(xlna.xanalog.ring_gate)={vdd_lo}
+ v(xlna.xanalog.gate0)=0 v(xlna.xanalog.gate1)=0 v(xlna.xanalog.gate2)=0 v(xlna.xanalog.strobe)=0
+ v(xlna.xanalog.reset_x)={vdd_lo} v(xlna.xanalog.reset_x_b)=0
+ v(xlna.xanalog.sample)=0 v(xlna.xanalog.sample_b)={vdd_lo}
+ v(xlna.xanalog.swap)=0 v(xlna.xanalog.swap_b)={vdd_lo}

* parameters read back in the control section
vprobe_vdd_lo probe_vdd_lo 0 dc {vdd_lo}
vprobe_step probe_step 0 dc {h_step}
vprobe_period probe_period 0 dc {clock_period}
vprobe_change0 probe_change0 0 dc {t_change0}
vprobe_change1 probe_change1 0 dc {t_change1}
vprobe_return probe_return 0 dc {t_return}
vprobe_end probe_end 0 dc {t_end}

.control
save v(done) v(code0) v(code1) v(code2) v(xlna.xanalog.strobe) v(xlna.xanalog.sample)

let rail_lo = @vprobe_vdd_lo[dc]
let period = @vprobe_period[dc]
let t_change0 = @vprobe_change0[dc]
let t_change1 = @vprobe_change1[dc]
let t_return = @vprobe_return[dc]
let t_end = @vprobe_end[dc]
let step_limit = @vprobe_step[dc]
tran 10p $&t_end 0 $&step_limit
let half = rail_lo / 2

* no band flagged after the aborted band 1 search
let t_read = t_change0 + 4 * period
meas tran done_aborted find v(done) at=$&t_read
* done follows the band pin through the search's 0.95 ns output delay and the bridges
let t_read = t_change1 + 2n
meas tran done_reselected find v(done) at=$&t_read

* band 0's code after its search
let t_read = t_change1 - 1n
meas tran low0 find v(code0) at=$&t_read
meas tran low1 find v(code1) at=$&t_read
meas tran low2 find v(code2) at=$&t_read
meas tran done_low find v(done) at=$&t_read
let band0_code = (low0 gt half) + 2 * (low1 gt half) + 4 * (low2 gt half)
echo "band0_code = $&band0_code"

* band 1's code after its search from code 0
let t_read = t_return - 1n
meas tran high0 find v(code0) at=$&t_read
meas tran high1 find v(code1) at=$&t_read
meas tran high2 find v(code2) at=$&t_read
meas tran done_high find v(done) at=$&t_read
let band1_code = (high0 gt half) + 2 * (high1 gt half) + 4 * (high2 gt half)
echo "band1_code = $&band1_code"

* state after the return to band 0 with the tones off
let t_read = t_end - 1n
meas tran back0 find v(code0) at=$&t_read
meas tran back1 find v(code1) at=$&t_read
meas tran back2 find v(code2) at=$&t_read
meas tran done_back find v(done) at=$&t_read
let return_code = (back0 gt half) + 2 * (back1 gt half) + 4 * (back2 gt half)
echo "return_code = $&return_code"

* strobe and sample after the return
let t_quiet = t_return + 1n
meas tran strobe_peak max v(xlna.xanalog.strobe) from=$&t_quiet to=$&t_end
meas tran sample_peak max v(xlna.xanalog.sample) from=$&t_quiet to=$&t_end
echo "strobe_after_v = $&strobe_peak"
echo "sample_after_v = $&sample_peak"

* figures of the sequence
let aborted_clean = (done_aborted lt half) * (done_reselected lt half) * (done_high gt half)
let quiet = (strobe_peak lt half) * (sample_peak lt half)
let dones = (done_low gt half) * (done_high gt half) * (done_back gt half)
let band0_restored = (return_code eq band0_code) * quiet * dones
let codes_differ = band0_code ne band1_code
echo "aborted_clean = $&aborted_clean"
echo "band0_restored = $&band0_restored"
echo "codes_differ = $&codes_differ"
let points = length(time)
echo "tran_points = $&points"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

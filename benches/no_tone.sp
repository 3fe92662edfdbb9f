Coarse-band LNA search without a tone
.include $ROOT/ip/lna_top.spice

.param clock_period = {1 / 249.7meg}
.param t_release = 3n

* supplies, up at the operating point
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.1
vvdd_lo vdd_lo_source 0 dc {vdd_lo}
rvdd_lo vdd_lo_source vdd_lo 0.1

* clock, reset and band pins, upper band
vclk clk_source 0 pulse(0 {vdd_lo} {clock_period / 2} 100p 100p {clock_period / 2 - 100p} {clock_period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd_lo})
rrst rst_source rst_n 1k
vband band_source 0 dc {vdd_lo}
rband band_source band 1k

* both ports in 50 ohm, no tone
rsource rf_in 0 50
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
vprobe_period probe_period 0 dc {clock_period}
vprobe_release probe_release 0 dc {t_release}

.control
save v(rst_n) v(done) v(cal_fail) v(code0) v(code1) v(code2) v(xlna.xanalog.strobe) v(xlna.xanalog.sample)
+ v(xlna.xanalog.swap) v(xlna.xanalog.check_b) v(xlna.xanalog.ring_gate) v(xlna.xanalog.gate0)
+ v(xlna.xanalog.gate1) v(xlna.xanalog.gate2)

* run until cal_fail rises, then 100 ns more
* With no tone the RF nodes carry only the switching edges, so a step of 50 ps serves. A search that
* never raises cal_fail runs to 100 cycles and 100 ns, and reads as not failed.
let rail_lo = @vprobe_vdd_lo[dc]
let period = @vprobe_period[dc]
let t_release = @vprobe_release[dc]
let half = rail_lo / 2
let t_limit = t_release + 100 * period + 100n
stop when v(cal_fail) > $&half
tran 10p $&t_limit 0 50p
let t_stopped = time[length(time) - 1]
if t_stopped < t_limit - 1p
  delete all
  let t_end = t_stopped + 100n
  stop when time > $&t_end
  resume
end
delete all
let t_end = time[length(time) - 1]

* cycles from rst_n to cal_fail
meas tran t_rise when v(rst_n)=$&half rise=1
meas tran fail_end find v(cal_fail) at=$&t_end
let t_fail = t_end - 100n
if fail_end gt half
  meas tran t_fail when v(cal_fail)=$&half rise=1 td=$&t_rise
end
let fail_cycles = (t_fail - t_rise) / period
echo "fail_cycles = $&fail_cycles"

* state after the search: cal_fail high, done low, code 0
meas tran done_peak max v(done) from=$&t_rise to=$&t_end
meas tran code0_end find v(code0) at=$&t_end
meas tran code1_end find v(code1) at=$&t_end
meas tran code2_end find v(code2) at=$&t_end
let end_code = (code0_end gt half) + 2 * (code1_end gt half) + 4 * (code2_end gt half)
echo "end_code = $&end_code"
echo "done_peak_v = $&done_peak"

* the band's tank at the switches: code 0 at the bank's gates and the ring gate at the upper band's
* level, as the drivers apply the band pin and the stored code
meas tran ring_end find v(xlna.xanalog.ring_gate) at=$&t_end
meas tran gate0_end find v(xlna.xanalog.gate0) at=$&t_end
meas tran gate1_end find v(xlna.xanalog.gate1) at=$&t_end
meas tran gate2_end find v(xlna.xanalog.gate2) at=$&t_end
let gate_code = (gate0_end gt half) + 2 * (gate1_end gt half) + 4 * (gate2_end gt half)
echo "ring_gate_v = $&ring_end"
echo "gate_code = $&gate_code"
let applied = (ring_end gt half) * (gate_code eq 0)

* no strobe, sample, exchange or check step in the 100 ns after cal_fail
let t_quiet = t_fail + 1n
meas tran strobe_after max v(xlna.xanalog.strobe) from=$&t_quiet to=$&t_end
meas tran sample_after max v(xlna.xanalog.sample) from=$&t_quiet to=$&t_end
meas tran swap_after max v(xlna.xanalog.swap) from=$&t_quiet to=$&t_end
meas tran check_low min v(xlna.xanalog.check_b) from=$&t_quiet to=$&t_end
echo "strobe_after_v = $&strobe_after"
echo "sample_after_v = $&sample_after"
echo "swap_after_v = $&swap_after"
echo "check_b_low_v = $&check_low"
let quiet = (strobe_after lt half) * (sample_after lt half) * (swap_after lt half) * (check_low gt half)

* figure of the sequence
let failed = (fail_end gt half) * (done_peak lt half) * (end_code eq 0) * applied * quiet
echo "no_tone_failed = $&failed"
let points = length(time)
echo "tran_points = $&points"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

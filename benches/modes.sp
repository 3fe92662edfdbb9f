Coarse-band LNA band changes after calibration
.include $ROOT/ip/lna_top.spice

.param clock_period = {1 / 249.7meg}

* supplies ramp from zero, 90% at 45 ns
vvdd vdd_source 0 pwl(0 0 50n {vdd})
rvdd vdd_source vdd 0.1
vvdd_lo vdd_lo_source 0 pwl(0 0 50n {vdd_lo})
rvdd_lo vdd_lo_source vdd_lo 0.1

* clock and reset
vclk clk_source 0 pulse(0 {vdd_lo} 0 100p 100p {clock_period / 2 - 100p} {clock_period})
rclk clk_source clk 50
* rst_n rises 400 ns after both rails reach 90%, 100 ns more than the datasheet asks
vrst rst_source 0 pwl(0 0 445n 0 445.1n {vdd_lo})
rrst rst_source rst_n 1k

* band 0, then band 1 at 790 ns, then band 0 again at 1135 ns, each 85 cycles after its search began
vband band_source 0 pwl(0 0 790n 0 790.1n {vdd_lo} 1135n {vdd_lo} 1135.1n 0)
rband band_source band 1k

* band tones from 50 ohm, -35 dBm each, none after 1135 ns
venv_low env_low 0 pwl(0 0 425n 0 425.1n 1 790n 1 790.1n 0)
venv_high env_high 0 pwl(0 0 790n 0 790.1n 1 1135n 1 1135.1n 0)
btone tone_source 0 v = 11.25m * (v(env_low) * sin(2 * pi * 25.5g * time) + v(env_high) * sin(2 * pi * 28g * time))
rtone tone_source rf_in 50
rload rf_out 0 50

* pin loads
cdone done 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f

xlna rf_in rf_out vdd vdd_lo band clk rst_n done code0 code1 code2 0 lna_top

vprobe_vdd_lo probe_vdd_lo 0 dc {vdd_lo}

.control
save v(done) v(code0) v(code1) v(code2) v(xlna.strobe) v(xlna.sample) v(probe_vdd_lo)

tran 10p 1.19u 0 1.4p
meas tran rail_lo find v(probe_vdd_lo) at=1n
let half = rail_lo / 2

* code of each band after its search
meas tran low0 find v(code0) at=785n
meas tran low1 find v(code1) at=785n
meas tran low2 find v(code2) at=785n
let band0_code = (low0 gt half) + 2 * (low1 gt half) + 4 * (low2 gt half)
meas tran high0 find v(code0) at=1130n
meas tran high1 find v(code1) at=1130n
meas tran high2 find v(code2) at=1130n
let band1_code = (high0 gt half) + 2 * (high1 gt half) + 4 * (high2 gt half)
echo "band0_code = $&band0_code"
echo "band1_code = $&band1_code"

* state after the return to band 0
meas tran back0 find v(code0) at=1185n
meas tran back1 find v(code1) at=1185n
meas tran back2 find v(code2) at=1185n
meas tran done_back find v(done) at=1185n
meas tran done_low find v(done) at=785n
meas tran done_high find v(done) at=1130n
let return_code = (back0 gt half) + 2 * (back1 gt half) + 4 * (back2 gt half)
echo "return_code = $&return_code"

* strobe and sample after the return
meas tran strobe_peak max v(xlna.strobe) from=1137n to=1190n
meas tran sample_peak max v(xlna.sample) from=1137n to=1190n
echo "strobe_after_v = $&strobe_peak"
echo "sample_after_v = $&sample_peak"

let quiet = (strobe_peak lt half) * (sample_peak lt half)
let dones = (done_low gt half) * (done_high gt half) * (done_back gt half)
let band0_restored = (return_code eq band0_code) * quiet * dones
echo "band0_restored = $&band0_restored"
.endc
.end

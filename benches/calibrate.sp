Coarse-band LNA calibration from zero supplies
.include $ROOT/ip/lna_top.spice

* band tone and timing
.param ftone = {band > 0.5 ? 28g : 25.5g}
.param tone_on = 1.08u
.param rst_on = 1.18u
.param clock_period = {1 / 249.7meg}

* supplies ramp from zero, 90% at 180 ns
vvdd vdd_source 0 pwl(0 0 200n {vdd})
rvdd vdd_source vdd 0.1
vvdd_lo vdd_lo_source 0 pwl(0 0 200n {vdd_lo})
rvdd_lo vdd_lo_source vdd_lo 0.1

* clock, reset and band pins
vclk clk_source 0 pulse(0 {vdd_lo} 0 100p 100p {clock_period / 2 - 100p} {clock_period})
rclk clk_source clk 50
* rst_n rises exactly 1 us after both rails reach 90%, the least the datasheet allows
vrst rst_source 0 pwl(0 0 {rst_on} 0 {rst_on + 100p} {vdd_lo})
rrst rst_source rst_n 1k
vband band_source 0 dc {band * vdd_lo}
rband band_source band 1k

* -35 dBm tone from 50 ohm, off until the bias has settled
vtone tone_source 0 sin(0 11.25m {ftone} {tone_on})
rtone tone_source rf_in 50
rload rf_out 0 50

* pin loads
cdone done 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f

xlna rf_in rf_out vdd vdd_lo band clk rst_n done code0 code1 code2 0 lna_top lret={lret}

* forced-code copy of the RF core on supplies of its own
vcopy_vdd copy_vdd_source 0 dc {vdd}
rcopy_vdd copy_vdd_source copy_vdd 0.1
vcopy_vdd_lo copy_vdd_lo_source 0 dc {vdd_lo}
rcopy_vdd_lo copy_vdd_lo_source copy_vdd_lo 0.1
vcopy_ring copy_ring_source 0 dc {band * vdd_lo}
rcopy_ring copy_ring_source copy_ring 1k
vcopy_gate0 copy_gate0_source 0 dc 0
rcopy_gate0 copy_gate0_source copy_gate0 1k
vcopy_gate1 copy_gate1_source 0 dc 0
rcopy_gate1 copy_gate1_source copy_gate1 1k
vcopy_gate2 copy_gate2_source 0 dc 0
rcopy_gate2 copy_gate2_source copy_gate2 1k
vcopy_in copy_source 0 dc 0 ac 1
rcopy_in copy_source copy_in 50
rcopy_out copy_out 0 50
* the compare front end's coupling capacitor loads det
ccopy_det copy_det copy_vdd_lo 1p
xcopy copy_in copy_out copy_vdd copy_vdd_lo copy_ring copy_gate0 copy_gate1 copy_gate2 copy_det 0 rf_core lret={lret}

* parameters read back in the control section
vprobe_ftone probe_ftone 0 dc {ftone}
vprobe_vdd_lo probe_vdd_lo 0 dc {vdd_lo}

.control
save v(rst_n) v(done) v(code0) v(code1) v(code2) i(vvdd) i(vvdd_lo) v(copy_out) v(probe_ftone) v(probe_vdd_lo)

* search from zero supplies
* A step of a 25th of the 28 GHz period bounds the error of the tone, with trtol set back to 7.
tran 10p 1.56u 0 1.4p
meas tran rail_lo find v(probe_vdd_lo) at=1n
meas tran tone find v(probe_ftone) at=1n
let half = rail_lo / 2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1 td=$&t_release
let cal_cycles = (t_done - t_release) * 249.7e6
echo "cal_cycles = $&cal_cycles"

* applied code after done
meas tran level0 find v(code0) at=1.55u
meas tran level1 find v(code1) at=1.55u
meas tran level2 find v(code2) at=1.55u
let chosen = (level0 gt half) + 2 * (level1 gt half) + 4 * (level2 gt half)
echo "cal_code = $&chosen"

* both rails after done
meas tran i_core avg i(vvdd) from=1.52u to=1.56u
meas tran i_low avg i(vvdd_lo) from=1.52u to=1.56u
let supply_ma = -1000 * (i_core + i_low)
echo "supply_ma = $&supply_ma"

* run cost
let points = length(time)
echo "tran_points = $&points"
rusage totaltime

* gain of every code on the copy
let best_gain = -1000
let best_code = 0
let chosen_gain = -1000
let code = 0
while code < 8
  let bit0 = rail_lo * (code % 2)
  let bit1 = rail_lo * (floor(code / 2) % 2)
  let bit2 = rail_lo * (floor(code / 4) % 2)
  alter vcopy_gate0 dc = $&bit0
  alter vcopy_gate1 dc = $&bit1
  alter vcopy_gate2 dc = $&bit2
  ac lin 1 $&tone $&tone
  let gain = db(2 * mag(v(copy_out)))
  set ac_plot = $curplot
  setplot tran1
  let code_gain = {$ac_plot}.gain
  echo "gain_code$&code = $&code_gain"
  if code_gain > best_gain
    let best_gain = code_gain
    let best_code = code
  end
  if code = chosen
    let chosen_gain = code_gain
  end
  let code = code + 1
end

let cal_error_db = best_gain - chosen_gain
echo "best_code = $&best_code"
echo "cal_gain_db = $&chosen_gain"
echo "cal_error_db = $&cal_error_db"
.endc
.end

Coarse-band LNA calibration from zero supplies
.param band=1 lret=30p
.include $ROOT/ip/lna_top.spice

* band tone and timing
.param ftone = {band > 0.5 ? 28g : 25.5g}
.param clock_period = {1 / 249.7meg}
.param rst_on = 345n
.param tone_on = {rst_on - 20n}

* supplies ramp from zero, 90% at 45 ns
vvdd vdd_source 0 pwl(0 0 50n {vdd})
rvdd vdd_source vdd 0.1
vvdd_lo vdd_lo_source 0 pwl(0 0 50n {vdd_lo})
rvdd_lo vdd_lo_source vdd_lo 0.1

* clock, reset and band pins
vclk clk_source 0 pulse(0 {vdd_lo} 0 100p 100p {clock_period / 2 - 100p} {clock_period})
rclk clk_source clk 50
* rst_n rises exactly 300 ns after both rails reach 90%, the least the datasheet allows
vrst rst_source 0 pwl(0 0 {rst_on} 0 {rst_on + 100p} {vdd_lo})
rrst rst_source rst_n 1k
vband band_source 0 dc {band * vdd_lo}
rband band_source band 1k

* -35 dBm tone from 50 ohm, off until the bias has settled
.param emf = 11.25m
vtone tone_source 0 sin(0 {emf} {ftone} {tone_on})
rtone tone_source rf_in 50
rload rf_out 0 50

* pin loads
cdone done 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f

xlna rf_in rf_out vdd vdd_lo band clk rst_n done code0 code1 code2 0 lna_top lret={lret}

* forced-code copy of the RF core on supplies of its own
* ngspice cannot restart a d_cosim instance for an AC analysis after the search, so the copy
* steps through the codes during the search, 40 ns each from 360 ns, with its own -35 dBm tone.
.param window = 40n
.param first_window = 360n
.param edge = 100p
vcopy_vdd copy_vdd_source 0 dc {vdd}
rcopy_vdd copy_vdd_source copy_vdd 0.1
vcopy_vdd_lo copy_vdd_lo_source 0 dc {vdd_lo}
rcopy_vdd_lo copy_vdd_lo_source copy_vdd_lo 0.1
vcopy_ring copy_ring_source 0 dc {band * vdd_lo}
rcopy_ring copy_ring_source copy_ring 1k
vcopy_gate0 copy_gate0_source 0 pulse(0 {vdd_lo} {first_window + window} {edge} {edge} {window - edge} {2 * window})
rcopy_gate0 copy_gate0_source copy_gate0 1k
vcopy_gate1 copy_gate1_source 0 pulse(0 {vdd_lo} {first_window + 2 * window} {edge} {edge} {2 * window - edge} {4 * window})
rcopy_gate1 copy_gate1_source copy_gate1 1k
vcopy_gate2 copy_gate2_source 0 pwl(0 0 {first_window + 4 * window} 0 {first_window + 4 * window + edge} {vdd_lo})
rcopy_gate2 copy_gate2_source copy_gate2 1k
vcopy_in copy_source 0 sin(0 {emf} {ftone} {first_window - 20n})
rcopy_in copy_source copy_in 50
rcopy_out copy_out 0 50
* the compare front end's coupling capacitor loads det
ccopy_det copy_det copy_vdd_lo 1p
xcopy copy_in copy_out copy_vdd copy_vdd_lo copy_ring copy_gate0 copy_gate1 copy_gate2 copy_det 0 rf_core lret={lret}

* copy output against the tone in quadrature
bcopy_i copy_i 0 v = v(copy_out) * sin(2 * pi * ftone * (time - first_window + 20n))
bcopy_q copy_q 0 v = v(copy_out) * cos(2 * pi * ftone * (time - first_window + 20n))

* parameters read back in the control section
vprobe_ftone probe_ftone 0 dc {ftone}
vprobe_vdd_lo probe_vdd_lo 0 dc {vdd_lo}
vprobe_emf probe_emf 0 dc {emf}
vprobe_window probe_window 0 dc {window}
vprobe_first_window probe_first_window 0 dc {first_window}

.control
save v(rst_n) v(done) v(code0) v(code1) v(code2) i(vvdd) i(vvdd_lo) v(copy_i) v(copy_q) v(probe_ftone) v(probe_vdd_lo)

* search from zero supplies
* A step of a 25th of the carrier period bounds the error of the tone, with trtol set back to 7.
* The run ends 85 cycles after rst_n, since the search always takes 78, to keep its cost near 15 CPU minutes.
let step_limit = 1 / (25 * @vprobe_ftone[dc])
tran 10p 700n 0 $&step_limit
meas tran rail_lo find v(probe_vdd_lo) at=1n
meas tran tone find v(probe_ftone) at=1n
let half = rail_lo / 2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1 td=$&t_release
let cal_cycles = (t_done - t_release) * 249.7e6
echo "cal_cycles = $&cal_cycles"

* applied code after done
meas tran level0 find v(code0) at=695n
meas tran level1 find v(code1) at=695n
meas tran level2 find v(code2) at=695n
let chosen = (level0 gt half) + 2 * (level1 gt half) + 4 * (level2 gt half)
echo "cal_code = $&chosen"

* both rails after done
meas tran i_core avg i(vvdd) from=685n to=700n
meas tran i_low avg i(vvdd_lo) from=685n to=700n
let supply_ma = -1000 * (i_core + i_low)
echo "supply_ma = $&supply_ma"

* run cost
let points = length(time)
echo "tran_points = $&points"
shell sh $ROOT/benches/cpu_seconds.sh

* gain of every code on the copy, over the last 20 carrier periods of its window
let span = 20 / tone
let code_window = @vprobe_window[dc]
let copy_start = @vprobe_first_window[dc]
let tone_emf = @vprobe_emf[dc]
let best_gain = -1000
let best_code = 0
let chosen_gain = -1000
let code = 0
while code lt 8
  let t_stop = copy_start + (code + 1) * code_window - 2e-9
  let t_start = t_stop - span
  meas tran part_i integ v(copy_i) from=$&t_start to=$&t_stop
  meas tran part_q integ v(copy_q) from=$&t_start to=$&t_stop
  let amplitude = 2 * sqrt(part_i^2 + part_q^2) / span
  let code_gain = 20 * log10(2 * amplitude / tone_emf)
  echo "gain_code$&code = $&code_gain"
  if code_gain gt best_gain
    let best_gain = code_gain
    let best_code = code
  end
  if code eq chosen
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

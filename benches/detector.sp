Detector slope, levels and ripple at x, both bands
.include $ROOT/ip/rf_core.spice
.include $ROOT/ip/sample_hold.spice
.include $ROOT/ip/comparator.spice
.options method=gear reltol=1e-4

* tone timing and levels
* -35 dBm from 50 ohm is 11.25 mV peak EMF; the tone steps from off to -36 dBm, then to -34 dBm.
.param emf_36 = {11.25m * pow(10, -1/20)}
.param emf_34 = {11.25m * pow(10, 1/20)}
.param t_on = 3n
.param t_step = 28n
.param t_release = 40n
.param t_end = 55n

* supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1
vvdd_lo vdd_lo_src 0 {vdd_lo}
rvdd_lo vdd_lo_src vdd_lo 0.1

* tone envelope with 0.5 ns edges
venv env 0 pwl(0 0 {t_on} 0 {t_on + 0.5n} {emf_36} {t_step} {emf_36} {t_step + 0.5n} {emf_34})

* lower band: ring open, 25.5 GHz tone
btone0 tone0_src 0 v = v(env) * sin(2 * pi * 25.5g * time)
rtone0 tone0_src rf_in0 50
rout0 rf_out0 0 50
xcore0 rf_in0 rf_out0 vdd vdd_lo ring0 code0_0 code1_0 code2_0 det0 0 rf_core
rring0 ring0 0 1k
rcode0_0 code0_0 0 1k
rcode1_0 code1_0 0 1k
rcode2_0 code2_0 vdd_lo 1k

* upper band: ring shorted, 28 GHz tone
btone1 tone1_src 0 v = v(env) * sin(2 * pi * 28g * time)
rtone1 tone1_src rf_in1 50
rout1 rf_out1 0 50
xcore1 rf_in1 rf_out1 vdd vdd_lo ring1 code0_1 code1_1 code2_1 det1 0 rf_core
rring1 ring1 vdd_lo 1k
rcode0_1 code0_1 0 1k
rcode1_1 code1_1 0 1k
rcode2_1 code2_1 vdd_lo 1k

* compare front end on each det, x reset released during the -34 dBm step
vreset reset_src 0 pwl(0 {vdd_lo} {t_release} {vdd_lo} {t_release + 100p} 0)
vreset_b reset_b_src 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd_lo})
rreset reset_src reset_x 500
rreset_b reset_b_src reset_x_b 500
rsample sample 0 500
rsample_b sample_b vdd_lo 500
rswap swap 0 500
rswap_b swap_b vdd_lo 500
rstrobe strobe 0 500
xhold0 vdd_lo det0 reset_x sample swap x0 hold0 inp0 inn0 0 reset_x_b sample_b swap_b sample_hold
xcmp0 vdd_lo inp0 inn0 strobe swap better0 0 comparator
xhold1 vdd_lo det1 reset_x sample swap x1 hold1 inp1 inn1 0 reset_x_b sample_b swap_b sample_hold
xcmp1 vdd_lo inp1 inn1 strobe swap better1 0 comparator

.control
save v(det0) v(det1) v(x0) v(x1)

* A step of a 25th of the 28 GHz period bounds the error of the tone.
tran 10p 55n 0 1.4p

* levels at rest, at -36 dBm and at -34 dBm, each averaged over the last nanosecond
* Each level settles for 25 ns, because Q1's self-heating and the bias filters add a tail near 5 ns.
meas tran rest0 avg v(det0) from=1.5n to=2.5n
meas tran rest1 avg v(det1) from=1.5n to=2.5n
meas tran low0 avg v(det0) from=27n to=28n
meas tran low1 avg v(det1) from=27n to=28n
meas tran high0 avg v(det0) from=54n to=55n
meas tran high1 avg v(det1) from=54n to=55n

* slope in mV/dB over the 2 dB step
let slope_b0_mv_db = (low0 - high0) / 2 * 1e3
let slope_b1_mv_db = (low1 - high1) / 2 * 1e3
let slope_mv_db = slope_b0_mv_db
if slope_b1_mv_db < slope_b0_mv_db
  let slope_mv_db = slope_b1_mv_db
end
echo "slope_b0_mv_db = $&slope_b0_mv_db"
echo "slope_b1_mv_db = $&slope_b1_mv_db"
echo "slope_mv_db = $&slope_mv_db"

* resting and -34 dBm levels of the band with the larger swing
let swing_b0_v = rest0 - high0
let swing_b1_v = rest1 - high1
let det_rest_v = rest0
let det_peak_v = high0
if swing_b1_v > swing_b0_v
  let det_rest_v = rest1
  let det_peak_v = high1
end
let det_swing_v = det_rest_v - det_peak_v
echo "det_rest_v = $&det_rest_v"
echo "det_peak_v = $&det_peak_v"
echo "det_swing_v = $&det_swing_v"

* peak-to-peak ripple at x over the last 2 ns, long after the reset is released
meas tran xmax0 max v(x0) from=53n to=55n
meas tran xmin0 min v(x0) from=53n to=55n
meas tran xmax1 max v(x1) from=53n to=55n
meas tran xmin1 min v(x1) from=53n to=55n
let ripple_b0_mv = (xmax0 - xmin0) * 1e3
let ripple_b1_mv = (xmax1 - xmin1) * 1e3
let ripple_x_mv = ripple_b0_mv
if ripple_b1_mv > ripple_b0_mv
  let ripple_x_mv = ripple_b1_mv
end
echo "ripple_b0_mv = $&ripple_b0_mv"
echo "ripple_b1_mv = $&ripple_b1_mv"
echo "ripple_x_mv = $&ripple_x_mv"
.endc
.end

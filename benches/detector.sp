Detector slope, levels, headroom, settling and ripple at x, both bands
.include $ROOT/ip/rf_core.spice
.include $ROOT/ip/sample_hold.spice
.include $ROOT/ip/comparator.spice
.options method=trap reltol=1e-4 trtol=50

* tone levels
* -35 dBm from 50 ohm is 11.25 mV peak EMF. The tone steps from -36 to -34 dBm for the slope, then to
* -29 dBm, 6 dB above the band tone, for the headroom check.
.param emf_36 = {11.25m * pow(10, -1/20)}
.param emf_34 = {11.25m * pow(10, 1/20)}
.param emf_29 = {11.25m * pow(10, 6/20)}

* fixed step and pre-warped tones
* The trapezoidal rule at a fixed step h answers a source at f as the circuit would at (2/h) tan(pi f h),
* so each band's source is set to atan(pi f h) / (pi h) and the circuit responds at its band tone.
* trtol 50 keeps every step at h, where truncation control would shorten steps unevenly and leave the
* pre-warp wrong. Gear is not used, because at this step it damps the tank: a copy of this deck with
* gear read the upper band's slope 7% low at ss_hot.
* Both bands share the step of a 12th of the 28 GHz period. Against a 20th (--at period_points=20)
* at ss_hot, the slope read 28.729 in both (upper band) and 30.567 against 30.556 mV/dB (lower),
* the least Vce 0.7439 V in both and settle_mv 1.959 against 1.931, in a third less CPU time. The
* ripple at x read 0.153 against 0.174 mV, since a 12th samples the ripple at twice the tone 6 times
* a period. A 20th against a 25th had read the slope within 0.003 mV/dB.
.param period_points = 12
.param step = {1 / (period_points * 28g)}
.param ftone0 = 25.5g
.param ftone1 = 28g
.param fsource0 = {atan(3.14159265358979 * ftone0 * step) / (3.14159265358979 * step)}
.param fsource1 = {atan(3.14159265358979 * ftone1 * step) / (3.14159265358979 * step)}

* event times
* Every event is followed by at least 8 ns. The search raises its first strobe 1.5 clock cycles (6 ns)
* after a code change, so the settling errors are read 6 ns after their step.
* The settled levels are read 12 ns after their step.
.param t_best = 0.5n
.param t_on = 8.5n
.param t_release = 16.0n
.param t_back = 16.5n
.param t_step = 28.5n
.param t_up = 40.5n
.param t_end = 48.5n

* supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1
vvdd_lo vdd_lo_src 0 {vdd_lo}
rvdd_lo vdd_lo_src vdd_lo 0.1

* tone envelope with 0.5 ns edges
venv env 0 pwl(0 0 {t_on} 0 {t_on + 0.5n} {emf_36} {t_step} {emf_36} {t_step + 0.5n} {emf_34}
+ {t_up} {emf_34} {t_up + 0.5n} {emf_29})

* code select, 100 ps edges
* 0 applies the start code and 1 the best code. The start code is code 0, or code 7 when code 0 is best.
vselect select 0 pwl(0 0 {t_best} 0 {t_best + 100p} 1 {t_on} 1 {t_on + 100p} 0 {t_back} 0 {t_back + 100p} 1)

* lower band: ring open, 25.5 GHz tone
btone0 tone0_ac 0 v = v(env) * sin(2 * pi * {fsource0} * time)
vac0 tone0_ac tone0_src dc 0 ac 1
rtone0 tone0_src rf_in0 50
rout0 rf_out0 0 50
xcore0 rf_in0 rf_out0 vdd vdd_lo ring0 code0_0 code1_0 code2_0 det0 0 rf_core
rring0 ring0 0 1k
vstart0_0 start0_0 0 0
vstart1_0 start1_0 0 0
vstart2_0 start2_0 0 0
vbest0_0 best0_0 0 0
vbest1_0 best1_0 0 0
vbest2_0 best2_0 0 0
bcode0_0 code0_0_src 0 v = v(start0_0) + (v(best0_0) - v(start0_0)) * v(select)
bcode1_0 code1_0_src 0 v = v(start1_0) + (v(best1_0) - v(start1_0)) * v(select)
bcode2_0 code2_0_src 0 v = v(start2_0) + (v(best2_0) - v(start2_0)) * v(select)
rcode0_0 code0_0_src code0_0 1k
rcode1_0 code1_0_src code1_0 1k
rcode2_0 code2_0_src code2_0 1k

* upper band: ring shorted, 28 GHz tone
btone1 tone1_ac 0 v = v(env) * sin(2 * pi * {fsource1} * time)
vac1 tone1_ac tone1_src dc 0 ac 1
rtone1 tone1_src rf_in1 50
rout1 rf_out1 0 50
xcore1 rf_in1 rf_out1 vdd vdd_lo ring1 code0_1 code1_1 code2_1 det1 0 rf_core
rring1 ring1 vdd_lo 1k
vstart0_1 start0_1 0 0
vstart1_1 start1_1 0 0
vstart2_1 start2_1 0 0
vbest0_1 best0_1 0 0
vbest1_1 best1_1 0 0
vbest2_1 best2_1 0 0
bcode0_1 code0_1_src 0 v = v(start0_1) + (v(best0_1) - v(start0_1)) * v(select)
bcode1_1 code1_1_src 0 v = v(start1_1) + (v(best1_1) - v(start1_1)) * v(select)
bcode2_1 code2_1_src 0 v = v(start2_1) + (v(best2_1) - v(start2_1)) * v(select)
rcode0_1 code0_1_src code0_1 1k
rcode1_1 code1_1_src code1_1 1k
rcode2_1 code2_1_src code2_1 1k

* compare front end on each det
* x is released before the code step back to the best code, so det settles with x floating as in a search.
vreset reset_src 0 pwl(0 {vdd_lo} {t_release} {vdd_lo} {t_release + 100p} 0)
vreset_b reset_b_src 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd_lo})
rreset reset_src reset_x 500
rreset_b reset_b_src reset_x_b 500
rsample sample 0 500
rsample_b sample_b vdd_lo 500
rswap swap 0 500
rswap_b swap_b vdd_lo 500
rstrobe strobe 0 500
xhold0 vdd_lo det0 reset_x sample swap x0 hold0 inp0 inn0 0 reset_x_b sample_b swap_b vdd_lo sample_hold
xcmp0 vdd_lo inp0 inn0 strobe swap better0 0 comparator
xhold1 vdd_lo det1 reset_x sample swap x1 hold1 inp1 inn1 0 reset_x_b sample_b swap_b vdd_lo sample_hold
xcmp1 vdd_lo inp1 inn1 strobe swap better1 0 comparator

* parameters read back in the control section
vprobe_points probe_points 0 dc {period_points}
vprobe_step probe_step 0 dc {step}
vprobe_tone0 probe_tone0 0 dc {ftone0}
vprobe_tone1 probe_tone1 0 dc {ftone1}
vprobe_source0 probe_source0 0 dc {fsource0}
vprobe_source1 probe_source1 0 dc {fsource1}

.control
save v(det0) v(det1) v(x0) v(x1) v(vdd_lo_src) v(rf_out0) v(rf_out1) v(xcore0.col) v(xcore1.col)
+ v(xcore0.xdet.nc) v(xcore0.xdet.ne) v(xcore0.xdet.nm) v(xcore0.xdet.nsink)
+ v(xcore1.xdet.nc) v(xcore1.xdet.ne) v(xcore1.xdet.nm) v(xcore1.xdet.nsink)
+ v(xcore0.xdet.nr) v(xcore0.xdet.ner) v(xcore1.xdet.nr) v(xcore1.xdet.ner)
+ @q.xcore0.xdet.xqrest.qnpn13g2[ic] @q.xcore1.xdet.xqrest.qnpn13g2[ic]
+ @q.xcore0.xdet.xqdet.qnpn13g2[ic] @q.xcore0.xdet.xqlift.qnpn13g2[ic]
+ @q.xcore1.xdet.xqdet.qnpn13g2[ic] @q.xcore1.xdet.xqlift.qnpn13g2[ic]
+ @q.xcore0.xbias.xqdr.qnpn13g2[ic]
+ @n.xcore0.xdet.xmlow.nsg13_hv_nmos[ids] @n.xcore0.xdet.xmhigh.nsg13_hv_nmos[ids]
+ @n.xcore1.xdet.xmlow.nsg13_hv_nmos[ids] @n.xcore1.xdet.xmhigh.nsg13_hv_nmos[ids]
op
let high = v(vdd_lo_src)
set high = "$&high"

* detector supply current at rest: rectifier, mirror, output, rest copy and replica
* The cancel current ends in xmhigh, so the rest copy's own current completes the sum.
let det_rest_ua = (@q.xcore0.xdet.xqdet.qnpn13g2[ic] + @q.xcore0.xdet.xqlift.qnpn13g2[ic] + @n.xcore0.xdet.xmlow.nsg13_hv_nmos[ids] + @n.xcore0.xdet.xmhigh.nsg13_hv_nmos[ids] + @q.xcore0.xdet.xqrest.qnpn13g2[ic] + @q.xcore0.xbias.xqdr.qnpn13g2[ic]) * 1e6
echo "det_rest_ua = $&det_rest_ua"

* find the code of highest gain at each band tone
set best0 = -1
set best1 = -1
set gain0 = -1000
set gain1 = -1000
foreach code 0 1 2 3 4 5 6 7
  alter vstart0_0 dc = $high*($code%2)
  alter vstart1_0 dc = $high*(floor($code/2)%2)
  alter vstart2_0 dc = $high*floor($code/4)
  alter vstart0_1 dc = $high*($code%2)
  alter vstart1_1 dc = $high*(floor($code/2)%2)
  alter vstart2_1 dc = $high*floor($code/4)
  ac lin 1 25.5e9 25.5e9
  let g0 = db(2*v(rf_out0))
  let a0 = mag(v(xcore0.col))
  set g0 = "$&g0"
  set a0 = "$&a0"
  destroy
  ac lin 1 28e9 28e9
  let g1 = db(2*v(rf_out1))
  let a1 = mag(v(xcore1.col))
  set g1 = "$&g1"
  set a1 = "$&a1"
  destroy
  if $g0 gt $gain0
    set gain0 = $g0
    set best0 = $code
    set col0 = $a0
  end
  if $g1 gt $gain1
    set gain1 = $g1
    set best1 = $code
    set col1 = $a1
  end
  if $code eq 0
    set code0_col0 = $a0
    set code0_col1 = $a1
  end
end
echo "best_code_b0 = $best0"
echo "best_code_b1 = $best1"
echo "gain_b0_db = $gain0"
echo "gain_b1_db = $gain1"

* collector amplitude at -35 dBm at the best code, and code 0 against it
let col_b0_mv = $col0 * 11.25
let col_b1_mv = $col1 * 11.25
echo "col_b0_mv = $&col_b0_mv"
echo "col_b1_mv = $&col_b1_mv"
let code0_b0_db = db($code0_col0 / $col0)
let code0_b1_db = db($code0_col1 / $col1)
echo "code0_b0_db = $&code0_b0_db"
echo "code0_b1_db = $&code0_b1_db"

* start from code 0, or from code 7 when code 0 is best
set start0 = 0
set start1 = 0
if $best0 eq 0
  set start0 = 7
end
if $best1 eq 0
  set start1 = 7
end
alter vstart0_0 dc = $high*($start0%2)
alter vstart1_0 dc = $high*(floor($start0/2)%2)
alter vstart2_0 dc = $high*floor($start0/4)
alter vbest0_0 dc = $high*($best0%2)
alter vbest1_0 dc = $high*(floor($best0/2)%2)
alter vbest2_0 dc = $high*floor($best0/4)
alter vstart0_1 dc = $high*($start1%2)
alter vstart1_1 dc = $high*(floor($start1/2)%2)
alter vstart2_1 dc = $high*floor($start1/4)
alter vbest0_1 dc = $high*($best1%2)
alter vbest1_1 dc = $high*(floor($best1/2)%2)
alter vbest2_1 dc = $high*floor($best1/4)

* run at the fixed step that the sources are pre-warped for
let step_limit = @vprobe_step[dc]
let period_points = @vprobe_points[dc]
let tone_b0_ghz = @vprobe_tone0[dc] / 1e9
let tone_b1_ghz = @vprobe_tone1[dc] / 1e9
let source_b0_ghz = @vprobe_source0[dc] / 1e9
let source_b1_ghz = @vprobe_source1[dc] / 1e9
echo "period_points = $&period_points"
echo "tone_b0_ghz = $&tone_b0_ghz"
echo "tone_b1_ghz = $&tone_b1_ghz"
echo "source_b0_ghz = $&source_b0_ghz"
echo "source_b1_ghz = $&source_b1_ghz"
tran 10p 48.5n 0 $&step_limit

* resting level, and its error 6 ns after the code step with the tone off
meas tran rest0 avg v(det0) from=0.1n to=0.5n
meas tran rest1 avg v(det1) from=0.1n to=0.5n
meas tran quiet0 find v(det0) at=6.45n
meas tran quiet1 find v(det1) at=6.45n

* start code at -36 dBm, 8 ns after the tone and the start code were applied
meas tran start0 avg v(det0) from=15.5n to=16.0n
meas tran start1 avg v(det1) from=15.5n to=16.0n

* best code at -36 dBm: 6 ns after the code step, and settled 12 ns after it
meas tran step0 find v(det0) at=22.45n
meas tran step1 find v(det1) at=22.45n
meas tran low0 avg v(det0) from=28.0n to=28.5n
meas tran low1 avg v(det1) from=28.0n to=28.5n

* -34 dBm and -29 dBm, each averaged over the last half nanosecond of its step
meas tran high0 avg v(det0) from=40.0n to=40.5n
meas tran high1 avg v(det1) from=40.0n to=40.5n
meas tran top0 avg v(det0) from=48.0n to=48.5n
meas tran top1 avg v(det1) from=48.0n to=48.5n

* -34 dBm 6 ns after the 2 dB tone step
meas tran rise0 find v(det0) at=34.45n
meas tran rise1 find v(det1) at=34.45n

* slope in mV/dB over the 2 dB step
let slope_b0_mv_db = (low0 - high0) / 2 * 1e3
let slope_b1_mv_db = (low1 - high1) / 2 * 1e3
let slope_mv_db = slope_b0_mv_db
if slope_b1_mv_db lt slope_b0_mv_db
  let slope_mv_db = slope_b1_mv_db
end
echo "slope_b0_mv_db = $&slope_b0_mv_db"
echo "slope_b1_mv_db = $&slope_b1_mv_db"
echo "slope_mv_db = $&slope_mv_db"

* levels of each band: rest, -35 dBm (mean of -36 and -34 dBm) and -29 dBm
let det_rest_b0_v = rest0
let det_rest_b1_v = rest1
let det_35_b0_v = (low0 + high0) / 2
let det_35_b1_v = (low1 + high1) / 2
let det_29_b0_v = top0
let det_29_b1_v = top1
echo "det_rest_b0_v = $&det_rest_b0_v"
echo "det_rest_b1_v = $&det_rest_b1_v"
echo "det_35_b0_v = $&det_35_b0_v"
echo "det_35_b1_v = $&det_35_b1_v"
echo "det_29_b0_v = $&det_29_b0_v"
echo "det_29_b1_v = $&det_29_b1_v"

* settling error 6 ns after a code change (without and with the tone) and after a 2 dB tone step
let settle_quiet_b0_mv = abs(quiet0 - rest0) * 1e3
let settle_quiet_b1_mv = abs(quiet1 - rest1) * 1e3
let settle_tone_b0_mv = abs(step0 - low0) * 1e3
let settle_tone_b1_mv = abs(step1 - low1) * 1e3
let settle_rise_b0_mv = abs(rise0 - high0) * 1e3
let settle_rise_b1_mv = abs(rise1 - high1) * 1e3
let settle_mv = settle_quiet_b0_mv
if settle_quiet_b1_mv gt settle_mv
  let settle_mv = settle_quiet_b1_mv
end
if settle_tone_b0_mv gt settle_mv
  let settle_mv = settle_tone_b0_mv
end
if settle_tone_b1_mv gt settle_mv
  let settle_mv = settle_tone_b1_mv
end
if settle_rise_b0_mv gt settle_mv
  let settle_mv = settle_rise_b0_mv
end
if settle_rise_b1_mv gt settle_mv
  let settle_mv = settle_rise_b1_mv
end
echo "settle_quiet_b0_mv = $&settle_quiet_b0_mv"
echo "settle_quiet_b1_mv = $&settle_quiet_b1_mv"
echo "settle_tone_b0_mv = $&settle_tone_b0_mv"
echo "settle_tone_b1_mv = $&settle_tone_b1_mv"
echo "settle_rise_b0_mv = $&settle_rise_b0_mv"
echo "settle_rise_b1_mv = $&settle_rise_b1_mv"
echo "settle_mv = $&settle_mv"

* excursion that x must take: start code to best code at -36 dBm, and rest to -29 dBm
let swing_code_b0_v = start0 - low0
let swing_code_b1_v = start1 - low1
if $best0 eq 0
  let swing_code_b0_v = 0
end
if $best1 eq 0
  let swing_code_b1_v = 0
end
let swing_code_v = swing_code_b0_v
if swing_code_b1_v gt swing_code_v
  let swing_code_v = swing_code_b1_v
end
let swing_29_v = rest0 - top0
if rest1 - top1 gt swing_29_v
  let swing_29_v = rest1 - top1
end
echo "swing_code_b0_v = $&swing_code_b0_v"
echo "swing_code_b1_v = $&swing_code_b1_v"
echo "swing_code_v = $&swing_code_v"
echo "swing_29_v = $&swing_29_v"

* least Vce of the rectifier, the level shift and the rest copy over the settled -29 dBm window, ripple included
let vce_q0 = v(xcore0.xdet.nc) - v(xcore0.xdet.ne)
let vce_l0 = v(xcore0.xdet.nm) - v(xcore0.xdet.nsink)
let vce_r0 = v(xcore0.xdet.nr) - v(xcore0.xdet.ner)
let vce_q1 = v(xcore1.xdet.nc) - v(xcore1.xdet.ne)
let vce_l1 = v(xcore1.xdet.nm) - v(xcore1.xdet.nsink)
let vce_r1 = v(xcore1.xdet.nr) - v(xcore1.xdet.ner)
meas tran vq0 min vce_q0 from=47.5n to=48.5n
meas tran vl0 min vce_l0 from=47.5n to=48.5n
meas tran vr0 min vce_r0 from=47.5n to=48.5n
meas tran vq1 min vce_q1 from=47.5n to=48.5n
meas tran vl1 min vce_l1 from=47.5n to=48.5n
meas tran vr1 min vce_r1 from=47.5n to=48.5n
let det_vce_min_b0_v = vq0
if vl0 lt det_vce_min_b0_v
  let det_vce_min_b0_v = vl0
end
if vr0 lt det_vce_min_b0_v
  let det_vce_min_b0_v = vr0
end
let det_vce_min_b1_v = vq1
if vl1 lt det_vce_min_b1_v
  let det_vce_min_b1_v = vl1
end
if vr1 lt det_vce_min_b1_v
  let det_vce_min_b1_v = vr1
end
let vce_min_v = det_vce_min_b0_v
if det_vce_min_b1_v lt vce_min_v
  let vce_min_v = det_vce_min_b1_v
end
echo "det_vce_min_b0_v = $&det_vce_min_b0_v"
echo "det_vce_min_b1_v = $&det_vce_min_b1_v"
echo "vce_min_v = $&vce_min_v"

* detector current at -34 dBm: rectifier, mirror and output branches, rest copy and replica
let branches0 = @q.xcore0.xdet.xqdet.qnpn13g2[ic] + @q.xcore0.xdet.xqlift.qnpn13g2[ic] + @n.xcore0.xdet.xmlow.nsg13_hv_nmos[ids] + @n.xcore0.xdet.xmhigh.nsg13_hv_nmos[ids] + @q.xcore0.xdet.xqrest.qnpn13g2[ic] + @q.xcore0.xbias.xqdr.qnpn13g2[ic]
let branches1 = @q.xcore1.xdet.xqdet.qnpn13g2[ic] + @q.xcore1.xdet.xqlift.qnpn13g2[ic] + @n.xcore1.xdet.xmlow.nsg13_hv_nmos[ids] + @n.xcore1.xdet.xmhigh.nsg13_hv_nmos[ids] + @q.xcore1.xdet.xqrest.qnpn13g2[ic] + @q.xcore0.xbias.xqdr.qnpn13g2[ic]
meas tran cur0 avg branches0 from=40.0n to=40.5n
meas tran cur1 avg branches1 from=40.0n to=40.5n
let det_current_b0_ua = cur0 * 1e6
let det_current_b1_ua = cur1 * 1e6
echo "det_current_b0_ua = $&det_current_b0_ua"
echo "det_current_b1_ua = $&det_current_b1_ua"

* peak-to-peak ripple at x at -34 dBm, 10 ns after the step
meas tran xmax0 max v(x0) from=38.5n to=40.5n
meas tran xmin0 min v(x0) from=38.5n to=40.5n
meas tran xmax1 max v(x1) from=38.5n to=40.5n
meas tran xmin1 min v(x1) from=38.5n to=40.5n
let ripple_b0_mv = (xmax0 - xmin0) * 1e3
let ripple_b1_mv = (xmax1 - xmin1) * 1e3
let ripple_x_mv = ripple_b0_mv
if ripple_b1_mv gt ripple_b0_mv
  let ripple_x_mv = ripple_b1_mv
end
echo "ripple_b0_mv = $&ripple_b0_mv"
echo "ripple_b1_mv = $&ripple_b1_mv"
echo "ripple_x_mv = $&ripple_x_mv"

shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

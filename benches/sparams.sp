RF core S-parameters over band and code

.param band=1 lret=30p
.include $ROOT/ip/rf_core.spice

* supplies through 0.1 ohm
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.1
vlo lo_src 0 {vdd_lo}
rlo lo_src vdd_lo 0.1

* switch gates at vdd_lo levels through 1 kohm
vring ring_src 0 {vdd_lo}
rring ring_src ring_gate 1k
vcode0 code0_src 0 0
rcode0 code0_src code0 1k
vcode1 code1_src 0 0
rcode1 code1_src code1 1k
vcode2 code2_src 0 0
rcode2 code2_src code2 1k

* 50 ohm ports
vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 0 portnum 2 z0 50

* RF core, detector loaded by the compare front end
xcore rf_in rf_out vdd vdd_lo ring_gate code0 code1 code2 det 0 rf_core lret={lret}
cdet det 0 1p

* bank unit copies, on and off, driven at their MIM for the on-off ratio
* The copies take bit 0's gate feeds and a 0.45 V bias. Their sources get an AC level only for
* the ratio's own analysis, after the sweep.
vunit_gate unit_gate 0 {vdd_lo}
vunit_bias unit_bias 0 {0.375*vdd_lo}
xrtop_on unit_gate top_on 0 rhigh w=0.5u l=3.6u
xrbot_on unit_gate bot_on 0 rppd w=0.5u l=5.63u
vunit_on unit_on_col 0 dc 0 ac 0
xunit_on unit_on_col top_on bot_on unit_bias 0 bank_unit
xrtop_off 0 top_off 0 rhigh w=0.5u l=3.6u
xrbot_off 0 bot_off 0 rppd w=0.5u l=5.63u
vunit_off unit_off_col 0 dc 0 ac 0
xunit_off unit_off_col top_off bot_off unit_bias 0 bank_unit

.control
op
let high = v(lo_src)
set high = "$&high"
let lret_ph = @l.xcore.xret.lcoil[inductance]*1e12
echo "lret_ph = $&lret_ph"
set s11_worst = -1000
set k_least = 1000
set code_low = 8
set code_high = -1

* step band and code, sweep 1 to 60 GHz in 250 MHz steps
* Points 93 and 114 are 24.25 and 29.5 GHz, 98 is 25.5 GHz and 108 is 28 GHz.
foreach band 0 1
  alter vring dc = $high*$band
  set best_gain = -1000
  set best_code = -1
  foreach code 0 1 2 3 4 5 6 7
    alter vcode0 dc = $high*($code%2)
    alter vcode1 dc = $high*(floor($code/2)%2)
    alter vcode2 dc = $high*floor($code/4)
    sp lin 237 1e9 60e9

    * input match and stability
    let s11_band = vecmax(db(S_1_1[93,114]))
    let delta = S_1_1*S_2_2 - S_1_2*S_2_1
    let kfactor = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
    let k_state = vecmin(kfactor)
    if s11_band > $s11_worst
      set s11_worst = "$&s11_band"
    end
    if k_state < $k_least
      set k_least = "$&k_state"
    end

    * gain at the band tone
    let gain = db(S_2_1[98])
    if $band = 1
      let gain = db(S_2_1[108])
    end
    if gain > $best_gain
      set best_gain = "$&gain"
      set best_code = $code
    end
    echo "gain_b{$band}_c{$code}_db = $&gain"
    echo "state b{$band} c{$code}: s11 $&s11_band dB, k $&k_state"
    destroy
  end
  echo "best_code_b{$band} = $best_code"
  echo "best_gain_b{$band}_db = $best_gain"
  if $best_code < $code_low
    set code_low = $best_code
  end
  if $best_code > $code_high
    set code_high = $best_code
  end
end
echo "best_code_min = $code_low"
echo "best_code_max = $code_high"

* on-off ratio of one bank unit at 28 GHz
alter vunit_on acmag = 1
alter vunit_off acmag = 1
ac lin 1 28e9 28e9
let unit_on = imag(-i(vunit_on))/(2*pi*frequency)
let unit_off = imag(-i(vunit_off))/(2*pi*frequency)
let unit_ratio = unit_on/unit_off
let unit_on_ff = unit_on*1e15
let unit_off_ff = unit_off*1e15
echo "unit_on_ff = $&unit_on_ff"
echo "unit_off_ff = $&unit_off_ff"
echo "unit_ratio = $&unit_ratio"

echo "s11_db = $s11_worst"
echo "k_min = $k_least"
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

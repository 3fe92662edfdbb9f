Coarse-band LNA gain of every code at the band tone

.param ftone = {band > 0.5 ? 28g : 25.5g}

* supplies
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.1
vvdd_lo vdd_lo_source 0 dc {vdd_lo}
rvdd_lo vdd_lo_source vdd_lo 0.1

* start the operating point from the rails, as the search deck does
.nodeset v(vdd)={vdd} v(vdd_lo)={vdd_lo}

* logic levels after done: band's ring state, strobe and switches stopped
* The drivers take the code, ring and strobe lines inverted. The compare path is held in reset, so
* that the nodes of its stored offset have a DC path at the operating point. With reset low they
* float, and the operating point failed at ss_cold. Reset does not reach the RF path.
vcode0 code0_logic_b 0 dc {vdd_lo}
vcode1 code1_logic_b 0 dc {vdd_lo}
vcode2 code2_logic_b 0 dc {vdd_lo}
vring ring_logic_b 0 dc {(1 - band) * vdd_lo}
vstrobe strobe_logic_b 0 dc {vdd_lo}
vreset reset_logic 0 dc {vdd_lo}
vreset_b reset_logic_b 0 dc 0
vsample sample_logic 0 dc 0
vsample_b sample_logic_b 0 dc {vdd_lo}
vswap swap_logic 0 dc 0
vswap_b swap_logic_b 0 dc {vdd_lo}
vcheck check_logic 0 dc 0
cbetter better 0 3f

* 50 ohm ports
vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 0 portnum 2 z0 50

xanalog rf_in rf_out vdd vdd_lo code0_logic_b code1_logic_b code2_logic_b ring_logic_b strobe_logic_b
+ reset_logic reset_logic_b sample_logic sample_logic_b swap_logic swap_logic_b check_logic better 0 lna_analog
+ lret={lret}

vprobe_ftone probe_ftone 0 dc {ftone}
vprobe_vdd_lo probe_vdd_lo 0 dc {vdd_lo}

.control
op
let tone = v(probe_ftone)
let high = v(probe_vdd_lo)
set tone = "$&tone"
set high = "$&high"
let lret_ph = @l.xanalog.xcore.xret.lcoil[inductance] * 1e12
echo "codes_lret_ph = $&lret_ph"

* S21 of every code at the tone
foreach code 0 1 2 3 4 5 6 7
  alter vcode0 dc = $high*(1 - $code%2)
  alter vcode1 dc = $high*(1 - floor($code/2)%2)
  alter vcode2 dc = $high*(1 - floor($code/4))
  sp lin 1 $tone $tone
  let gain = db(S_2_1)
  echo "gain_code{$code}_db = $&gain"
  destroy
end
.endc
.end

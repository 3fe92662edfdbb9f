Coarse-band LNA S21 of every band state for the model

.param band=1 lret=30p

* supplies
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.1
vvdd_lo vdd_lo_source 0 dc {vdd_lo}
rvdd_lo vdd_lo_source vdd_lo 0.1

* logic levels after done
* The drivers take the code, ring and strobe lines inverted. The compare path is held in reset, as in
* the codes deck of the calibration, so its stored-offset nodes have a DC path.
vcode0 code0_logic_b 0 dc {vdd_lo}
vcode1 code1_logic_b 0 dc {vdd_lo}
vcode2 code2_logic_b 0 dc {vdd_lo}
vring ring_logic_b 0 dc {vdd_lo}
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

vprobe_vdd_lo probe_vdd_lo 0 dc {vdd_lo}

.control
op
let high = v(probe_vdd_lo)
set high = "$&high"
let lret_ph = @l.xanalog.xcore.xret.lcoil[inductance] * 1e12
echo "sweep_lret_ph = $&lret_ph"
set wr_singlescale
set wr_vecnames

* S21 of every band state, 16 to 46 GHz in 200 MHz steps
foreach band 0 1
  alter vring dc = $high*(1 - $band)
  foreach code 0 1 2 3 4 5 6 7
    alter vcode0 dc = $high*(1 - $code%2)
    alter vcode1 dc = $high*(1 - floor($code/2)%2)
    alter vcode2 dc = $high*(1 - floor($code/4))
    sp lin 151 16g 46g
    let gain_db = db(S_2_1)
    wrdata s21_b{$band}_c{$code}.txt gain_db
    echo "swept band $band code $code"
    destroy
  end
end
.endc
.end

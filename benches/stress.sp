RF core switch stress at a -20 dBm tone

.param band=1 lret=30p
.include $ROOT/ip/rf_core.spice
.options method=gear reltol=1e-4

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

* -20 dBm tone from 50 ohm, 63.2 mV peak EMF, into a 50 ohm load
vin src 0 dc 0 sin(0 63.2m 28e9)
rsource src rf_in 50
rload rf_out 0 50

* RF core, detector loaded by the compare front end
xcore rf_in rf_out vdd vdd_lo ring_gate code0 code1 code2 det 0 rf_core lret={lret}
cdet det 0 1p

.control
save v(lo_src) v(xcore.ring_b) v(xcore.xring.gate_in) v(xcore.bank_gnd)
+ v(xcore.xbank.drain0) v(xcore.xbank.drain1) v(xcore.xbank.drain2)
+ v(xcore.xbank.gate0) v(xcore.xbank.gate1) v(xcore.xbank.gate2)
op
let high = v(lo_src)
set high = "$&high"
set stress = 0
set drain_low = 10

* read the last 0.5 ns of 2 ns at each band and code
* The step is a 25th of the carrier period.
foreach band 0 1
  alter vring dc = $high*$band
  if $band = 0
    alter @vin[sin] = [ 0 0.0632 25.5e9 ]
    set step = 1.57e-12
  else
    alter @vin[sin] = [ 0 0.0632 28e9 ]
    set step = 1.43e-12
  end
  foreach code 0 1 2 3 4 5 6 7
    alter vcode0 dc = $high*($code%2)
    alter vcode1 dc = $high*(floor($code/2)%2)
    alter vcode2 dc = $high*floor($code/4)
    tran $step 2n 0 $step

    * ring switch, source and bulk on ground
    let ring_vds = abs(v(xcore.ring_b))
    meas tran ring_peak max ring_vds from=1.5n to=2n
    meas tran ring_low min v(xcore.ring_b) from=1.5n to=2n
    let worst = ring_peak
    let lowest = ring_low
    if $band = 0
      let ring_vdg = abs(v(xcore.ring_b) - v(xcore.xring.gate_in))
      meas tran ring_gate_peak max ring_vdg from=1.5n to=2n
      let worst = max(worst, ring_gate_peak)
    end

    * bank switches, source and bulk on bank_gnd
    foreach bit 0 1 2
      let drain_vds = abs(v(xcore.xbank.drain{$bit}) - v(xcore.bank_gnd))
      meas tran bank_peak max drain_vds from=1.5n to=2n
      meas tran bank_low min v(xcore.xbank.drain{$bit}) from=1.5n to=2n
      let worst = max(worst, bank_peak)
      let lowest = min(lowest, bank_low)
      if floor($code/2^$bit)%2 = 0
        let drain_vdg = abs(v(xcore.xbank.drain{$bit}) - v(xcore.xbank.gate{$bit}))
        meas tran bank_gate_peak max drain_vdg from=1.5n to=2n
        let worst = max(worst, bank_gate_peak)
      end
    end
    echo "state b{$band} c{$code}: switch peak $&worst V, lowest drain $&lowest V"
    if worst > $stress
      set stress = "$&worst"
    end
    if lowest < $drain_low
      set drain_low = "$&lowest"
    end
    destroy
  end
end

echo "lv_max_v = $stress"
echo "drain_min_v = $drain_low"
.endc
.end

RF core response curves for the datasheet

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

* noise source and load, switched in for the noise sweep
* The source resistor is held at 290 K, as in the noise bench.
vnoise nsrc 0 dc 0 ac 0
rnsource nsrc rf_in_n 50 temp=16.85
rnload rf_out_n 0 50 noisy=0
xcoren rf_in_n rf_out_n vdd vdd_lo ring_gate code0 code1 code2 detn 0 rf_core lret={lret}
cdetn detn 0 1p

.control
op
let high = v(lo_src)
set high = "$&high"
set wr_singlescale
set wr_vecnames

* S21 and S11 of every state, 20 to 34 GHz in 100 MHz steps
foreach band 0 1
  alter vring dc = $high*$band
  foreach code 0 1 2 3 4 5 6 7
    alter vcode0 dc = $high*($code%2)
    alter vcode1 dc = $high*(floor($code/2)%2)
    alter vcode2 dc = $high*floor($code/4)
    sp lin 141 20e9 34e9
    let s21_db = db(S_2_1)
    let s11_db = db(S_1_1)
    wrdata sparams_b{$band}_c{$code}.txt s21_db s11_db
    destroy
  end
end

* noise figure of the upper band at code 3, 24 to 32 GHz
alter vring dc = $high
alter vcode0 dc = $high
alter vcode1 dc = $high
alter vcode2 dc = 0
alter vin acmag = 0
alter vnoise acmag = 1
noise v(rf_out_n) vnoise lin 81 24e9 32e9
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata noise_b1_c3.txt nf_db
let nf_28g_db = nf_db[40]
echo "nf_28g_db = $&nf_28g_db"
.endc
.end

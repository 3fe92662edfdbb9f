* Coarse-band LNA top level
.include $ROOT/ip/rf_core.spice
.include $ROOT/ip/sample_hold.spice
.include $ROOT/ip/comparator.spice
.include $ROOT/ip/drivers.spice

* analog part, driven from the search's logic levels
.subckt lna_analog rf_in rf_out vdd vdd_lo code0_logic_b code1_logic_b code2_logic_b ring_logic_b
+ strobe_logic_b reset_logic reset_logic_b sample_logic sample_logic_b swap_logic swap_logic_b check_logic
+ better gnd lret=30p

* RF path, bias and detector
xcore rf_in rf_out vdd vdd_lo ring_gate gate0 gate1 gate2 det gnd rf_core lret={lret}

* compare path
xhold vdd_lo det reset_x sample swap x hold inp inn gnd reset_x_b sample_b swap_b check_b sample_hold
xcompare vdd_lo inp inn strobe swap better gnd comparator
xdrive vdd_lo gnd code0_logic_b code1_logic_b code2_logic_b ring_logic_b strobe_logic_b reset_logic
+ reset_logic_b sample_logic sample_logic_b swap_logic swap_logic_b check_logic gate0 gate1 gate2 ring_gate
+ strobe reset_x reset_x_b sample sample_b swap swap_b check_b drivers

* estimated wire loads: compare path, alike on x and hold
cw_x x gnd 2f
cw_hold hold gnd 2f
.ends lna_analog

.subckt lna_top rf_in rf_out vdd vdd_lo band clk rst_n done cal_fail code0 code1 code2 gnd lret=30p

xanalog rf_in rf_out vdd vdd_lo code0_logic_b code1_logic_b code2_logic_b ring_logic_b strobe_logic_b
+ reset_logic reset_logic_b sample_logic sample_logic_b swap_logic swap_logic_b check_logic better gnd
+ lna_analog lret={lret}

* search logic, compiled from rtl/ by make
* Bridges stand for the standard cells' input thresholds and output edges.
abridge_in [clk rst_n band better] [clk_d rst_n_d band_d better_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdd_lo} in_high={0.5*vdd_lo} rise_delay=30p fall_delay=30p
asearch [clk_d rst_n_d band_d better_d]
+ [code2_d code1_d code0_d ring_d reset_d sample_d swap_d strobe_d check_d done_d cal_fail_d
+ code2_b_d code1_b_d code0_b_d ring_b_d reset_b_d sample_b_d swap_b_d strobe_b_d] search
* The delay is at least the routed block's clock-to-output of strobe at the slow corner (0.92 ns),
* which the flow bench prints and a row holds within this figure, so the comparator gets no more time
* here than on silicon.
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_search.vvp"] delay=0.95n
abridge_out [code2_d code1_d code0_d reset_d sample_d swap_d check_d done_d cal_fail_d
+ code2_b_d code1_b_d code0_b_d ring_b_d reset_b_d sample_b_d swap_b_d strobe_b_d]
+ [code2 code1 code0 reset_logic sample_logic swap_logic check_logic done cal_fail
+ code2_logic_b code1_logic_b code0_logic_b ring_logic_b reset_logic_b sample_logic_b swap_logic_b
+ strobe_logic_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd_lo} out_undef={0.5*vdd_lo} t_rise=100p t_fall=100p

* estimated wire loads: logic
cwire_better better gnd 3f
cwire_clk clk gnd 5f
cwire_band band gnd 3f
cwire_rst rst_n gnd 3f

.ends lna_top

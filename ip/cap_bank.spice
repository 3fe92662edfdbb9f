* cap_bank
.subckt cap_bank col code0 code1 code2 drain_bias bank_gnd
.ends

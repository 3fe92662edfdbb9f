# Search logic constraints
current_design cal_search

# Define the clock
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Set the sign-off derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Model the port drive and load
# The comparator's output stage (1 um devices) is about as strong as a unit buffer.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# The code bit 2 driver has 24 um of gate, taken as 40 fF with its wire, and the strobe, reset, sample and swap
# drivers have 6 um at most, taken as 15 fF. check is given the same 15 fF.
set_load 0.015 [all_outputs]
set_load 0.04 [get_ports {code[*] ring_on}]

# Budget the driver lines
# Every line must reach its driver within 2 ns of the clock pin's edge that launches it, so the switches move
# together early in their half cycle. strobe and check are launched by falling-edge flops.
set rising_outputs [get_ports {code[*] ring_on reset_x sample swap done cal_fail}]
set falling_outputs [get_ports {strobe check}]
set_output_delay -clock clk -max 2.0 $rising_outputs
set_output_delay -clock clk -min 0.0 $rising_outputs
set_output_delay -clock clk -clock_fall -max 2.0 $falling_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $falling_outputs

# Budget strobe and the decision
# better is launched by the falling edge that raises strobe and captured by a falling-edge flop a period later.
# strobe must leave within 1 ns of the clock pin's edge (2.9 ns of output delay and the uncertainty), and better
# must reach the port within 2.8 ns of that edge, which leaves the comparator and its driver 1.8 ns.
set_output_delay -clock clk -clock_fall -max 2.9 [get_ports strobe]
set_input_delay -clock clk -clock_fall -max 2.8 [get_ports better]
# better falls only after strobe leaves the block at the capture edge, so the least strobe delay at the fast
# corner bounds it.
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports better]

# Start the asynchronous pins
# band and rst_n have no clock. A zero delay gives their paths a start, and the exceptions below set every bound.
set_input_delay -clock clk 0.0 [get_ports {band rst_n}]

# Exclude band's edge into the synchroniser. band has no clock, and the second stage resolves a metastable first.
set_false_path -from [get_ports band] -to [get_pins {band_meta[0]*/D}]

# band selects the stored code and done without a clock. Bound it like a clocked line (2 ns inside the block
# after the 2 ns output delay), so code, done, cal_fail and ring_on settle together. Hold means nothing for a pin that has no clock.
set_max_delay -ignore_clock_latency 4.0 -from [get_ports band] -to [get_ports {code[*] done cal_fail ring_on}]
set_false_path -hold -from [get_ports band]

# Any phase of the rst_n release is safe, because in the first cycle after it every register loads its own reset
# value except the first stages of armed and of the band synchroniser, which are synchronisers themselves.
# Bound the release to a cycle and drop the removal check.
set_max_delay -ignore_clock_latency 4.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

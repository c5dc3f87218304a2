current_design couvra_correction

set period 25.0
create_clock -name clk -period $period [get_ports clk]

# the comparators move a quarter period at most after their strobe, which covers the clock
# generator's delay and the 0.5 ns decision; odd stages and the flash are strobed as clk falls
set odd [get_ports {hi[1] lo[1] hi[3] lo[3] hi[5] lo[5] t[*]}]
set even [get_ports {hi[2] lo[2] hi[4] lo[4] hi[6] lo[6]}]
set_input_delay [expr {$period / 4}] -clock clk -clock_fall $odd
set_input_delay [expr {$period / 4}] -clock clk $even
set_input_delay [expr {$period / 4}] -clock clk [get_ports rst_n]
set_output_delay [expr {$period / 4}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

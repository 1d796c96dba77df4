# ctrl constraints

current_design ctrl

set clk_period 20.0
set io_fraction 0.2

# 50 MHz configuration clock
create_clock -name clk -period $clk_period [get_ports clk]

# Asynchronous inputs end at the first synchroniser stage, so they are not timed
set_false_path -from [get_ports {range band[*] en}]

# reset and outputs against the clock
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [get_ports rst_n]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

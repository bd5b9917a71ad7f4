# pll_ctrl constraints

# clk_logic is ref/4, 62.5 MHz at the fastest reference
create_clock -name clk -period 16.0 [get_ports clk]

# tap is fvco/128 from its own divider, 62.5 MHz at 8.0 GHz
create_clock -name tap -period 16.0 [get_ports tap]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate every cell and net by 5 %
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# time the outputs to the analog against clk
set clk_outputs [get_ports {en_bias en_vco hold band[*] div_rstb pfd_rstb lock lol cal_fail}]
set_output_delay -clock clk -max 3.2 $clk_outputs
set_output_delay -clock clk -min 0.0 $clk_outputs

# The Gray count crosses into clk through two flops. Only one bit moves per tap edge,
# so a sample reads the old or the new count as long as every bit arrives within one tap
# period. Bound the crossing at half a period without clock latencies, and give it no
# hold check.
set gray_first [get_pins -of_objects [get_cells -hierarchical *u_gray_sync*meta*] -filter "direction == input && name == D"]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks tap] -to $gray_first
set_false_path -hold -from [get_clocks tap] -to $gray_first

# The comparators switch at any time, so nothing is timed into their first flops.
set comparator_first [get_pins -of_objects [get_cells -hierarchical {*u_vlo_sync*meta* *u_vhi_sync*meta*}] -filter "direction == input && name == D"]
set_false_path -from [get_ports {vlo vhi}] -to $comparator_first

# The host drives we and standby from its own clock, so nothing is timed into their
# first flops.
set host_first [get_pins -of_objects [get_cells -hierarchical {*u_we_sync*meta* *u_standby_sync*meta*}] -filter "direction == input && name == D"]
set_false_path -from [get_ports {we standby}] -to $host_first

# addr and wdata are stable for at least two clk cycles before the write strobe and
# settle into the capture registers within one. They change at any time while we is
# low, so they get no hold check.
set host_data [get_ports {addr[*] wdata[*]}]
set capture_d [get_pins -of_objects [get_cells -hierarchical {*u_regs.write_addr* *u_regs.write_data*}] -filter "direction == input && name == D"]
set_max_delay 16.0 -ignore_clock_latency -from $host_data -to $capture_d
set_false_path -hold -from $host_data

# The host reads rdata on its own clock. Bound it at one clk period from the registers
# and from addr, with no output delay against clk.
set_max_delay 16.0 -from [get_clocks clk] -to [get_ports {rdata[*]}]
set_max_delay 16.0 -from [get_ports {addr[*]}] -to [get_ports {rdata[*]}]

# rst_n clears the reset synchroniser and the tap counter at once. The synchroniser
# releases on clk, and the counter's release falls while div_rstb holds the tap low,
# so neither has a recovery or removal check from the pin.
set_false_path -from [get_ports rst_n]

current_design auroraring_controller

set period 5.0
create_clock -name clk -period $period [get_ports clk]

# COUNT_SYNC leaves the second synchronizer rank on the falling edge, 116 ps of clock inverter and 338 ps
# of sg13g2_dfrbp_1 clock-to-Q later at ss_cold, rounded up
set_input_delay [expr {$period / 2 + 0.5}] -clock clk [get_ports {count_sync[*]}]
set_input_delay [expr {$period * 0.2}] -clock clk [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]
set_false_path -from [get_ports rst_n]

# sign-off derate, so the flow repairs what the check judges
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# sar_wake on VDDD; its GCLK output is sar_core's clock
set period 50.0

create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]

# EN is asynchronous, and it only gates CLK and resets the synchronizer
set_false_path -from [get_ports en]

# RST_N must reach sar_core within 5 ns of the rise and never before it, as sar_core.sdc assumes
set_output_delay -max 20.0 -clock clk -clock_fall [get_ports rst_n]
set_output_delay -min -0.1 -clock clk -add_delay [get_ports rst_n]
set_output_delay 20.0 -clock clk [get_ports fast]

# GCLK drives the clock buffer at sar_core's input and its wire
set_load 0.03 [get_ports gclk]
set_load 0.02 [get_ports {rst_n sleep fast}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

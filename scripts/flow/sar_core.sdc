# sar_core on VDDD_SW, clocked by GCLK from sar_wake
set period 50.0

create_clock -name gclk -period $period [get_ports gclk]
set_propagated_clock [all_clocks]

# RST_N leaves sar_wake's synchronizer at the same GCLK rise that clocks the core. The
# falling-edge flops leave reset half a clock later, so sar_wake is given 5 ns for it, and
# the minimum keeps the removal check of the rising-edge flops honest.
set_input_delay -max 5.0 -clock gclk [get_ports rst_n]
set_input_delay -min 0.1 -clock gclk [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -pin Q [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports gclk]

# Held comparator decision, CMP_CLK rise plus the 5 ns decision at the slow corner
set_input_delay -max 10.0 -clock gclk [get_ports {cmpp cmpn}]
set_input_delay -min 0.5 -clock gclk [get_ports {cmpp cmpn}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports {cmpp cmpn}]

# The DAC drivers settle in the half clock after the trial moves, so the trial gets 1.5 ns
set_output_delay 23.5 -clock gclk [get_ports {dacp[*] dacn[*]}]
set_output_delay 20.0 -clock gclk [get_ports {track track_top run cmp_clk data[*] done}]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

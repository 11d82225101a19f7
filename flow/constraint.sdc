current_design arosc_sequencer

set period 2000.0
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay [expr {$period * $io_fraction}] -clock clk [get_ports charged]
set_output_delay [expr {$period * $io_fraction}] -clock clk [all_outputs]

# pd, por and ok switch with no relation to clk and reach only the asynchronous resets,
# whose release is retimed by the two-flop release, and disch, so they get a bound and no hold check
set_input_delay 0 -clock clk [get_ports {pd por ok}]
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports {pd por ok}]
set_false_path -hold -from [get_ports {pd por ok}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

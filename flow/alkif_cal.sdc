#------------------------------------------------------------------------------
# alkif_cal.sdc   Clocks and port budgets of the calibration logic
#------------------------------------------------------------------------------

current_design alkif_cal

#------------------------------------------------------------------------------
# Clocks
#------------------------------------------------------------------------------

create_clock -name clk -period 10 [get_ports clk]

# A spike is a pulse of about 1 ns at most every 100 ns. Its rising edge
# clocks the toggle flop, which clk sees only through its synchroniser.
create_clock -name spike -period 100 -waveform {0 1} [get_ports spike]
set_clock_groups -asynchronous -group clk -group spike

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

set outputs [get_ports {code[*] cal done fail weight[*] leak[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# rst_n is asynchronous to both clocks, so it arrives with no clock. It
# reaches only the reset synchroniser and the toggle flop, where its release
# is bounded to half a clock period with no removal check.
set_input_delay 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# weight_cfg and leak_cfg are static configuration, written with the clock
# running or stopped, and reach weight and leak through the select alone.
set_false_path -from [get_ports {weight_cfg[*] leak_cfg[*]}]

#------------------------------------------------------------------------------
# Derates
#------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

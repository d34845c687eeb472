# clocks
create_clock -name CLK_REF -period 38.462 [get_ports CLK_REF]
create_clock -name PSCLK -period 6.667 [get_ports PSCLK]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
# delays count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set reference [at_mean_arrival CLK_REF]
set settings [get_ports {TARGET[*] SHORT_WIN WARM STORED[*]}]
set_input_delay {*}$reference -max 7.692 $settings
set_input_delay {*}$reference -min 0.0 $settings
set_input_delay {*}$reference 0.0 [get_ports {RECAL RST_N}]
set_output_delay {*}$reference -max 7.692 [all_outputs]
set_output_delay {*}$reference -min 0.0 [all_outputs]

# window gate into the count domain
# gate_pipe[0] and [1] form a two-flop synchroniser. the bound of one PSCLK
# period keeps the wire short, so the second stage keeps its settling time
set_max_delay 6.667 -ignore_clock_latency -from [get_clocks CLK_REF] -to [get_cells {gate_pipe[0]*}]
set_false_path -hold -from [get_clocks CLK_REF] -to [get_cells {gate_pipe[0]*}]

# gate echo back to the reference domain
# echo_pipe[0] and [1] form a two-flop synchroniser, bounded like the gate
set_max_delay 6.667 -ignore_clock_latency -from [get_cells {gate_pipe[2]*}] -to [get_cells {echo_pipe[0]*}]
set_false_path -hold -from [get_cells {gate_pipe[2]*}] -to [get_cells {echo_pipe[0]*}]

# count read by the sequencer
# the count stops within three PSCLK edges of the gate's fall and is read in
# the third reference cycle of HOLD, so it is stable for at least two
# reference cycles. one reference period leaves a cycle of margin
set_max_delay 38.462 -ignore_clock_latency -from [get_cells {count[*}] -to [get_clocks CLK_REF]
set_false_path -hold -from [get_cells {count[*}] -to [get_clocks CLK_REF]

# asynchronous inputs
# RECAL passes the two-flop synchroniser recal_pipe and is bounded to one
# reference period. RST_N asserts asynchronously and is released through
# ref_release and psclk_release, so it is bounded to one PSCLK period
set_max_delay 38.462 -ignore_clock_latency -from [get_ports RECAL]
set_false_path -hold -from [get_ports RECAL]
set_max_delay 6.667 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

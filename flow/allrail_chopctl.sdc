source /opt/signoff/sdc.tcl

# 5 MHz, above the accepted 4.4 MHz
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# a level shifter's input stage with its wire
set_load 0.03 [all_outputs]

# chop, div and rst_n come from another domain and pass two-flop synchronisers. They keep an
# ordinary input delay, so the path to the first stage is bounded.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 40 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 40 $outputs
set_output_delay {*}$outside -min 0 $outputs

# rst_n drives only the reset synchroniser's asynchronous clears. Its release may fall anywhere
# near a clock edge, which the synchroniser absorbs, so its removal check is cut and its recovery
# keeps the input delay's bound. The synchronised reset's recovery and removal at the other
# registers stay checked.
set_false_path -hold -from [get_ports rst_n]

current_design metsync_logic

set period 20.0
set input_max 4.0
set input_min 0.5
set output_max 4.0
set output_min 0.0

create_clock -name ref_clk -period $period [get_ports ref_clk]
set_clock_uncertainty -setup 0.2 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ports beside the analog blocks and the register bus
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# therm settles about 1 ns after the rising edge in lock and is sampled on the falling
# edge. din is asynchronous and meets a two-flop synchroniser, so its input delay only
# keeps the wire short.
set_input_delay -max $input_max -clock ref_clk $inputs
set_input_delay -min $input_min -clock ref_clk $inputs
set_output_delay -max $output_max -clock ref_clk [all_outputs]
set_output_delay -min $output_min -clock ref_clk [all_outputs]

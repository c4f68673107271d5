# Gruldo test controller constraints

current_design gruldo_ctrl

# Test clock from the tester
create_clock -name tck -period 100 [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# Derate every corner by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load at the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# Tester inputs, launched on the falling edge of tck
set_input_delay -clock tck -clock_fall -max 5 [get_ports {tdi rst_n}]
set_input_delay -clock tck -clock_fall -min 0 [get_ports {tdi rst_n}]

# Enables, strap and code into the analog blocks
set clocked_outputs [get_ports {offset_en loop_en leak_en ref_sel trim*}]
set_output_delay -clock tck -max 20 $clocked_outputs
set_output_delay -clock tck -min 0 $clocked_outputs

# Asynchronous inputs
# pg enters through the two-flop synchroniser and leaves gated by ref_ready,
# por_n comes from the bias and the ref_int strap passes the reset latch, so
# all four are bounded in delay and left out of hold. The latch opens on the combined reset, not on a clock,
# so its enable pin is reported as unclocked.
set_max_delay -ignore_clock_latency 10 -from [get_ports {pg por_n ref_int ref_ready}]
set_false_path -hold -from [get_ports {pg por_n ref_int ref_ready}]

# Gated power good passes straight from the comparator to the pin, with no clock
set_max_delay 10 -from [get_ports {pg ref_ready}] -to [get_ports pg_out]

# lortherm_logic: bench clock, comparator clock and the analog-facing ports

current_design lortherm_logic

# clocks
create_clock -name clk -period 1000 [get_ports clk]

# cmp is the comparator's output and clocks phase_seq on every rising edge. Its edges are
# asynchronous to clk and at least one ramp apart (above 10 us at every corner), so a 100 ns
# period bounds them with a wide margin.
create_clock -name cmp -period 100 [get_ports cmp]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
# The drivers re-time nothing, so a tenth of each period is left for the level shifters.
# rst_n only needs a start point for its bound below, so it arrives with the edge.
set_input_delay -clock clk 0 [get_ports rst_n]
set_output_delay -clock clk -max 100 [get_ports {done pre trim[*]}]
set_output_delay -clock clk -min 0 [get_ports {done pre trim[*]}]
set_output_delay -clock cmp -max 10 [get_ports p]
set_output_delay -clock cmp -min 0 [get_ports p]

# asynchronous inputs and crossings
# rst_n is released at any time and passes sar_cal's two-flop synchronizer, cmp passes the
# other one, and done clears phase_seq's flop asynchronously. Each keeps a 20 ns bound on
# the wire instead of a full false path, and has no hold check.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_clocks cmp] -to [get_clocks clk]
set_false_path -hold -from [get_clocks cmp] -to [get_clocks clk]
set_max_delay 20 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks cmp]
set_false_path -hold -from [get_clocks clk] -to [get_clocks cmp]

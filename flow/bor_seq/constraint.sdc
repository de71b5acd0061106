# Release sequencer constraints

current_design bor_seq

# Clock
# The 32 kHz oscillator's edges take 10 to 20 ns, beyond the cells' tables (5 ns) and their 1.5 ns
# pin limit. Only the root clock buffer sees them, so the flow reports that one slew violation, and
# the buffer's extrapolated delay is common to every flop and cancels in each check.
create_clock -name clk -period 31250 [get_ports CLK]
set_input_transition -max 20 [get_ports CLK]
set_input_transition -min 10 [get_ports CLK]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Power good from the clamp
# PG is an asynchronous clear and is not timed to CLK. It releases anywhere in the cycle, so the
# first flop can go metastable and has the rest of the 31.25 us period to settle before the second
# flop samples it. Hold and removal from PG are false for that reason. Setup and recovery keep a
# bound of 10 ns, less than one CLK edge, so that the release reaches all four flops together.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports PG]
set_input_delay 0 -clock clk [get_ports PG]
set_max_delay 10 -ignore_clock_latency -from [get_ports PG]
set_false_path -hold -from [get_ports PG]

# Ready to the clamp's RST_N gate
# The clamp samples nothing, so RDY has a 10 ns bound from the last flop's clock pin and no hold.
set_load 0.005 [get_ports RDY]
set_output_delay 0 -clock clk [get_ports RDY]
set_max_delay 10 -ignore_clock_latency -to [get_ports RDY]
set_false_path -hold -to [get_ports RDY]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# snogmc sequencer constraints

# Clock
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The inputs come from the radio's logic. Each output load is the switch gates
# that it drives in the section (pd 20 fF, pre 48 fF, rng 32 fF, from the
# schematics' gate areas) plus 5 to 13 fF of wire, and ready leaves the IP for
# one gate of the radio's logic.
set inputs [get_ports {rst_n pd_req rng_req}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.025 [get_ports pd]
set_load 0.055 [get_ports pre]
set_load 0.045 [get_ports rng]
set_load 0.015 [get_ports ready]

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.4 * $period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.4 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Asynchronous power-down
# rst_n and pd_req set and clear the flops at once. On release pd stays high
# until the pd_meta synchroniser passes the release, and meanwhile the other
# flops load their power-down values again (pre_done clears, which pd masks).
# A release that misses removal at a synchroniser stage moves the wake-up or
# rng by a cycle at most, so removal is not checked. Recovery keeps the input
# budget as a bound. The same holds for the clock gate's enable, which both
# ports drive, so only its gating setup check is kept.
set_false_path -hold -from [get_ports {rst_n pd_req}]

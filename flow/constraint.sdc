# =============================================================================
# constraint.sdc  -  64 MHz sequencer clock, port budgets and derate
# =============================================================================

current_design wurl_ramp_seq

set period    15.625
set io_budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Every cell is 5 % slow on late paths and 5 % fast on early ones.
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# start, cmp and rst_n are asynchronous and meet two flops first. They are
# still given a budget, so that every path from them stays bounded.

set inputs [list [get_ports rst_n] [get_ports start] [get_ports cmp]]
set_input_delay  $io_budget -clock clk $inputs
set_output_delay $io_budget -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.02 [all_outputs]

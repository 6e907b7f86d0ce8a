# ----------------------------------------------------------------------------
# constraint.sdc : Edelna sequencer clock and port timing
# ----------------------------------------------------------------------------

current_design edelna_seq

# ============================================================================
# Clock
# ============================================================================

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Ports
# ============================================================================

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

set_input_delay  [expr {0.2 * $clk_period}] -clock clk [get_ports {code[*]}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

# en and rst_n are asynchronous by design. Their fall clears every register
# and gates the outputs without a clock edge, and their rise is taken in by
# the two-stage synchronizer, so their paths are not timed.
set_false_path -from [get_ports {en rst_n}]

# ============================================================================
#  constraint.sdc    sequencer timing at 50 MHz
# ============================================================================

current_design tyrsleep_seq

# ----------------------------------------------------------------------------
#  Clock
# ----------------------------------------------------------------------------

set clock_period 20.0
set io_delay     6.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
#  Inputs and outputs
# ----------------------------------------------------------------------------

# SLEEP and the release of RST_N come from registers of the chip on the same
# clock, and the outputs go to the macro's input register and header buffers.
# Each side is given 6 ns (30% of the period) for its own logic and wiring,
# and a minimum delay of 0 so that hold is checked against a direct path.
set inputs [get_ports {rst_n sleep}]
set outputs [all_outputs]

set_input_delay  -max $io_delay -clock clk $inputs
set_input_delay  -min 0.0       -clock clk $inputs
set_output_delay -max $io_delay -clock clk $outputs
set_output_delay -min 0.0       -clock clk $outputs

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.02 $outputs

# ----------------------------------------------------------------------------
#  Derate
# ----------------------------------------------------------------------------

# 5% on every cell and net delay, early paths faster and late paths slower
set_timing_derate -early 0.95
set_timing_derate -late  1.05

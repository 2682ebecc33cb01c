# =============================================================================
# constraint.sdc  Timing constraints of the mode sequencer
# =============================================================================

current_design sequencer

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set period      20.0
set port_budget 4.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# mode and strobe enter through two-stage synchronisers, and rst_n also
# clears registers asynchronously. All three still get a budget against clk,
# so that the release of rst_n meets recovery and removal.
set_input_delay  -clock clk -max $port_budget $inputs
set_input_delay  -clock clk -min 0.5          $inputs
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0.0          [all_outputs]

set_max_transition 1.5 [current_design]

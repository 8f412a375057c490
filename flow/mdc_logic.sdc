# =============================================================================
# mdc_logic.sdc  constraints of the converter logic at 1 MHz
# =============================================================================

current_design mdc_logic

set period    1000.0
set sync_pins [get_ports {trim_in[*] tm_shift tm_bitstream osr[*] pd spin}]
set data_pins [get_ports {bit_in rst_n}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Drivers and loads
# The pin timing report takes each input as a ramp at the pin in place of the driver, since
# OpenSTA cannot remove a driving cell once it is set.
if { [info exists ::pin_timing] && $::pin_timing } {
    set_input_transition 0.15 [all_inputs]
} else {
    set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
}
set_load 0.02 [all_outputs]

# Comparator decision and reset
# The comparator decides a few ns after the rising edge and holds its bit until just after the
# next one. rst_n is released by the tester on the same clock, so its release is timed as
# recovery and removal.
set_input_delay -clock clk -max 100.0 $data_pins
set_input_delay -clock clk -min 2.0   $data_pins

# Trim, test, length, power-down and spin pins
# These are quasi-static and each enters a two-flop synchroniser, so they keep a setup bound
# of half a period and no hold check.
set_input_delay -clock clk -max [expr {$period / 2}] $sync_pins
set_input_delay -clock clk -min 0.0 $sync_pins
set_false_path -hold -from $sync_pins

# Outputs to the modulator and the pins
set_output_delay -clock clk -max 100.0 [all_outputs]
set_output_delay -clock clk -min 0.0   [all_outputs]

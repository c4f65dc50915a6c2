create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# macro pins
# The macro's CLK is the clk net at this block's port, so its pins count from the port's edge.
# dout: the macro's slowest access (ss_cold, 1.62 V, -40 C) and fastest (ff_hot, 1.98 V, 125 C),
# from benches/macro.sp on the extracted rom_sa and rom_timing in the sign-off run
set_input_delay -clock clk -max 2.945 [get_ports {dout[*]}]
set_input_delay -clock clk -min 1.857 [get_ports {dout[*]}]

# A, CEN_N, REF and TRIM: the macro's setup and hold at its pins, from the pin timing bench
source [file join [file dirname $::env(ROM_TRIM_SDC)] macro_pins.sdc]

# TRIM is not latched: it must hold through the high phase, in which the read uses it, so it
# may change only after the falling edge, where rom_trim launches it
set_output_delay -clock clk -min [expr {-0.5 * [get_property [get_clocks clk] period]}] [get_ports {m_trim[*]}]

# user pins: 2 ns outside, in and out
# rst_n is timed as an input (recovery and removal), so its release must come from a reset
# synchroniser on clk.
set user_inputs [get_ports {rst_n addr[*] cen_n trim_force trim_in[*]}]
set_input_delay -clock clk -max 2.0 $user_inputs
set_input_delay -clock clk -min 0.0 $user_inputs
set user_outputs [get_ports {ready trim_code[*] trim_fail}]
set_output_delay -clock clk -max 2.0 $user_outputs
set_output_delay -clock clk -min 0.0 $user_outputs

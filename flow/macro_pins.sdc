# written by flow/macro_pins.tcl from benches/pin_timing.tcl at tt, ss_cold, ff_hot (make macro-pins)
# figures in ps at tt, ss_cold, ff_hot; each bound is the worst plus 20 ps, rounded up to 10 ps
# setup_a_ps 131.9 242.8 96.9
# hold_a_ps -58.7 -111.8 -42.0
# setup_ref_ps 136.0 245.9 101.4
# hold_ref_ps -58.6 -112.2 -43.1
# setup_cen_ps 149.7 282.7 106.8
# hold_cen_ps -59.6 -112.2 -43.0
# trim_decode_ps 270.6 467.6 212.3

# setup (-max) and minus hold (-min) at the macro's latches
set_output_delay -clock clk -max 0.270 [get_ports {m_a[*]}]
set_output_delay -clock clk -min 0.020 [get_ports {m_a[*]}]
set_output_delay -clock clk -max 0.310 [get_ports m_cen_n]
set_output_delay -clock clk -min 0.020 [get_ports m_cen_n]
set_output_delay -clock clk -max 0.270 [get_ports m_ref]
set_output_delay -clock clk -min 0.020 [get_ports m_ref]

# TRIM settles through the trim decoder before the rising edge
set_output_delay -clock clk -max 0.490 [get_ports {m_trim[*]}]

# written by flow/macro_pins.tcl from benches/pin_timing.tcl at tt, ss_cold, ff_hot (make macro-pins)
# figures in ps at tt, ss_cold, ff_hot; each bound is the worst plus 20 ps, rounded up to 10 ps
# setup_a_ps 129.7 248.1 99.4
# hold_a_ps -57.2 -112.9 -40.1
# setup_ref_ps 133.9 379.5 99.4
# hold_ref_ps -57.7 -117.3 -41.2
# setup_cen_ps 147.9 256.6 104.9
# hold_cen_ps -57.7 -117.3 -41.1
# trim_decode_ps 270.3 463.8 212.5

# setup (-max) and minus hold (-min) at the macro's latches
set_output_delay -clock clk -max 0.270 [get_ports {m_a[*]}]
set_output_delay -clock clk -min 0.020 [get_ports {m_a[*]}]
set_output_delay -clock clk -max 0.280 [get_ports m_cen_n]
set_output_delay -clock clk -min 0.020 [get_ports m_cen_n]
set_output_delay -clock clk -max 0.400 [get_ports m_ref]
set_output_delay -clock clk -min 0.020 [get_ports m_ref]

# TRIM settles through the trim decoder before the rising edge
set_output_delay -clock clk -max 0.490 [get_ports {m_trim[*]}]

* model block: selected line capacitance, cell current, leakage and the SA threshold
.csparam c_vdd_p={vdd}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vlo LO 0 0

* the selected line: bitline 0 through its mux to SL0, precharge off, the SA on SL0, every other
* line held at the supply; the source sits at mid swing
Vsl SL0 0 DC {vdd-0.15} AC 1
xarr BL0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO LO VSS rom_array
xcm BL0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ SL0 VDD VDD VDD LO VDD VDD VDD VDD rom_colmux
xpc BL0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ SL0 VDD VDD VDD VDD PRE VDD VSS rom_precharge
xsa0 SL0 VREF LO DOUT0 VDD VSS rom_sa
xvr VREF VDD VSS rom_vref

* a selected cell at mid swing, and an unselected one at the supply
Vbc BLC 0 {vdd-0.15}
Vwc WLC 0 {vdd}
xcell BLC WLC VSS rom_cell
Vbl BLL 0 {vdd}
xleak BLL LO VSS rom_cell

.include $ROOT/spice/rom_array.spice
.include $ROOT/spice/rom_colmux.spice
.include $ROOT/spice/rom_precharge.spice
.include $ROOT/spice/rom_vref.spice

.control
set num_threads=1
op
let i_cell = -i(vbc)
let i_leak = -i(vbl)
let v_ref_drop = c_vdd_p - v(vref)
echo i_cell = $&i_cell
echo i_leak = $&i_leak
echo v_ref_drop = $&v_ref_drop
ac lin 1 10meg 10meg
let c_line = abs(imag(i(vsl)))/(2*pi*10e6)
echo c_line = $&c_line
.endc
.end

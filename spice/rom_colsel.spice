.subckt rom_colsel A0 A1 MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD VSS
* complements of the address bits
XiA0 A0 VSS VSS VDD VDD A0_B sky130_fd_sc_hd__inv_1
XiA1 A1 VSS VSS VDD VDD A1_B sky130_fd_sc_hd__inv_1
* MUX_N[s] = !sel_s, static while the column stays
* The address latches move only while CLK is low, so a line switches in precharge and only when
* the column changes; every bitline has its own precharge device.
Xs0 A0_B A1_B VSS VSS VDD VDD MUX_N0 sky130_fd_sc_hd__nand2_1
Xs1 A0 A1_B VSS VSS VDD VDD MUX_N1 sky130_fd_sc_hd__nand2_1
Xs2 A0_B A1 VSS VSS VDD VDD MUX_N2 sky130_fd_sc_hd__nand2_1
Xs3 A0 A1 VSS VSS VDD VDD MUX_N3 sky130_fd_sc_hd__nand2_1
* wire estimates, 16 column pitches a MUX_N line
Cw_MUX_N0 MUX_N0 VSS 2.4f  $ wire estimate: 24 um of met1 at 0.1 fF/um
Cw_MUX_N1 MUX_N1 VSS 2.4f  $ wire estimate: 24 um of met1 at 0.1 fF/um
Cw_MUX_N2 MUX_N2 VSS 2.4f  $ wire estimate: 24 um of met1 at 0.1 fF/um
Cw_MUX_N3 MUX_N3 VSS 2.4f  $ wire estimate: 24 um of met1 at 0.1 fF/um
.ends rom_colsel

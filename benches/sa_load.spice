.subckt sa_load SL MUX_N0 MUX_N1 MUX_N2 MUX_N3 PRE_N PRE VPRE VDD VSS
* column mux of one group
Xm0 BL0 SL MUX_N0 VDD rom_mux
Xm1 BL1 SL MUX_N1 VDD rom_mux
Xm2 BL2 SL MUX_N2 VDD rom_mux
Xm3 BL3 SL MUX_N3 VDD rom_mux
* SL's and the selected bitline's precharge devices, fed from the SL level as RL's twins are
* fed from VREF; the unselected bitlines are precharged from VDD as in the macro
XpSL SL PRE_N VPRE VDD rom_rlpre
XpBL0 BL0 PRE_N VPRE VDD rom_rlpre
XpBL1 BL1 PRE_N VDD rom_pre
XpBL2 BL2 PRE_N VDD rom_pre
XpBL3 BL3 PRE_N VDD rom_pre
XcSL SL PRE VDD rom_cancel
* sl wire estimate, as in rom_colmux
Cw_SL SL VDD 1.6f  $ wire estimate: 16 um of met1 at 0.1 fF/um
* bitline 0: 17 contacted drains, cells off, capacitor and wire as in rom_array
Xcb0 BL0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
Xc0_0 BL0 VSS VSS rom_cell
Xc0_1 BL0 VSS VSS rom_cell
Xc0_2 BL0 VSS VSS rom_cell
Xc0_3 BL0 VSS VSS rom_cell
Xc0_4 BL0 VSS VSS rom_cell
Xc0_5 BL0 VSS VSS rom_cell
Xc0_6 BL0 VSS VSS rom_cell
Xc0_7 BL0 VSS VSS rom_cell
Xc0_8 BL0 VSS VSS rom_cell
Xc0_9 BL0 VSS VSS rom_cell
Xc0_10 BL0 VSS VSS rom_cell
Xc0_11 BL0 VSS VSS rom_cell
Xc0_12 BL0 VSS VSS rom_cell
Xc0_13 BL0 VSS VSS rom_cell
Xc0_14 BL0 VSS VSS rom_cell
Xc0_15 BL0 VSS VSS rom_cell
Xc0_16 BL0 VSS VSS rom_cell
Cw_BL0 BL0 VSS 3.40f  $ wire estimate: 34 um of met1 at 0.1 fF/um
* bitline 1: 17 contacted drains, cells off, capacitor and wire as in rom_array
Xcb1 BL1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
Xc1_0 BL1 VSS VSS rom_cell
Xc1_1 BL1 VSS VSS rom_cell
Xc1_2 BL1 VSS VSS rom_cell
Xc1_3 BL1 VSS VSS rom_cell
Xc1_4 BL1 VSS VSS rom_cell
Xc1_5 BL1 VSS VSS rom_cell
Xc1_6 BL1 VSS VSS rom_cell
Xc1_7 BL1 VSS VSS rom_cell
Xc1_8 BL1 VSS VSS rom_cell
Xc1_9 BL1 VSS VSS rom_cell
Xc1_10 BL1 VSS VSS rom_cell
Xc1_11 BL1 VSS VSS rom_cell
Xc1_12 BL1 VSS VSS rom_cell
Xc1_13 BL1 VSS VSS rom_cell
Xc1_14 BL1 VSS VSS rom_cell
Xc1_15 BL1 VSS VSS rom_cell
Xc1_16 BL1 VSS VSS rom_cell
Cw_BL1 BL1 VSS 3.40f  $ wire estimate: 34 um of met1 at 0.1 fF/um
* bitline 2: 17 contacted drains, cells off, capacitor and wire as in rom_array
Xcb2 BL2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
Xc2_0 BL2 VSS VSS rom_cell
Xc2_1 BL2 VSS VSS rom_cell
Xc2_2 BL2 VSS VSS rom_cell
Xc2_3 BL2 VSS VSS rom_cell
Xc2_4 BL2 VSS VSS rom_cell
Xc2_5 BL2 VSS VSS rom_cell
Xc2_6 BL2 VSS VSS rom_cell
Xc2_7 BL2 VSS VSS rom_cell
Xc2_8 BL2 VSS VSS rom_cell
Xc2_9 BL2 VSS VSS rom_cell
Xc2_10 BL2 VSS VSS rom_cell
Xc2_11 BL2 VSS VSS rom_cell
Xc2_12 BL2 VSS VSS rom_cell
Xc2_13 BL2 VSS VSS rom_cell
Xc2_14 BL2 VSS VSS rom_cell
Xc2_15 BL2 VSS VSS rom_cell
Xc2_16 BL2 VSS VSS rom_cell
Cw_BL2 BL2 VSS 3.40f  $ wire estimate: 34 um of met1 at 0.1 fF/um
* bitline 3: 17 contacted drains, cells off, capacitor and wire as in rom_array
Xcb3 BL3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
Xc3_0 BL3 VSS VSS rom_cell
Xc3_1 BL3 VSS VSS rom_cell
Xc3_2 BL3 VSS VSS rom_cell
Xc3_3 BL3 VSS VSS rom_cell
Xc3_4 BL3 VSS VSS rom_cell
Xc3_5 BL3 VSS VSS rom_cell
Xc3_6 BL3 VSS VSS rom_cell
Xc3_7 BL3 VSS VSS rom_cell
Xc3_8 BL3 VSS VSS rom_cell
Xc3_9 BL3 VSS VSS rom_cell
Xc3_10 BL3 VSS VSS rom_cell
Xc3_11 BL3 VSS VSS rom_cell
Xc3_12 BL3 VSS VSS rom_cell
Xc3_13 BL3 VSS VSS rom_cell
Xc3_14 BL3 VSS VSS rom_cell
Xc3_15 BL3 VSS VSS rom_cell
Xc3_16 BL3 VSS VSS rom_cell
Cw_BL3 BL3 VSS 3.40f  $ wire estimate: 34 um of met1 at 0.1 fF/um
.ends sa_load

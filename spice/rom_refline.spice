.subckt rom_refline RL PRE_N PRE VREF VDD VSS
* the selected mux device's twin, always on
Xmon RLB RL VSS VDD rom_mux
* twins of the three unselected mux devices, off; the far side sits at VREF, where RL is, so
* they leak nothing into RL or VREF
Xmoff1 VREF RL VDD VDD rom_mux
Xmoff2 VREF RL VDD VDD rom_mux
Xmoff3 VREF RL VDD VDD rom_mux
* dummy bitline: 17 contacted drains, cells off
Xc0 RLB VSS VSS rom_cell
Xc1 RLB VSS VSS rom_cell
Xc2 RLB VSS VSS rom_cell
Xc3 RLB VSS VSS rom_cell
Xc4 RLB VSS VSS rom_cell
Xc5 RLB VSS VSS rom_cell
Xc6 RLB VSS VSS rom_cell
Xc7 RLB VSS VSS rom_cell
Xc8 RLB VSS VSS rom_cell
Xc9 RLB VSS VSS rom_cell
Xc10 RLB VSS VSS rom_cell
Xc11 RLB VSS VSS rom_cell
Xc12 RLB VSS VSS rom_cell
Xc13 RLB VSS VSS rom_cell
Xc14 RLB VSS VSS rom_cell
Xc15 RLB VSS VSS rom_cell
Xc16 RLB VSS VSS rom_cell
Xc_RLB RLB VSS sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55  $ bitline capacitor twin, as in rom_array
* sampled from VREF by twins of SL's and its bitline's precharge devices, with the kick cancel
XpRL RL PRE_N VREF VDD rom_rlpre
XpBL RLB PRE_N VREF VDD rom_rlpre
XcRL RL PRE VDD rom_cancel
* wire estimates, as SL's and a bitline's
Cw_RL RL VSS 1.6f  $ wire estimate: 16 um of met1 at 0.1 fF/um
Cw_RLB RLB VSS 3.40f  $ wire estimate: 34 um of met1 at 0.1 fF/um
.ends rom_refline

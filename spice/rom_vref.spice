.subckt rom_vref VREF VDD VSS
* divider, one unit over nine
* Ten units of about 123 kOhm draw 1.46 uA at tt and leave VREF 111 kOhm of source resistance.
XR0 VDD VREF VSS rom_res
XR1 VREF nd1 VSS rom_res
XR2 nd1 nd2 VSS rom_res
XR3 nd2 nd3 VSS rom_res
XR4 nd3 nd4 VSS rom_res
XR5 nd4 nd5 VSS rom_res
XR6 nd5 nd6 VSS rom_res
XR7 nd6 nd7 VSS rom_res
XR8 nd7 nd8 VSS rom_res
XR9 nd8 VSS VSS rom_res
* decap
* The four RL lines hang on VREF in precharge, and at power-up they and the divider's substrate
* capacitance take about the charge that 18 units pass from VDD, so every unit goes to VDD and
* VREF rises with the supply instead of settling through 111 kOhm for a microsecond.
* A unit is 2 fF/um2 over (7 + 0.15) um squared, about 102 fF. Interdigitate R and C in layout.
XC1 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC2 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC3 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC4 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC5 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC6 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC7 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC8 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC9 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC10 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC11 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC12 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC13 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC14 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC15 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC16 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC17 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC18 VDD VREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends rom_vref

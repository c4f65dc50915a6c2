.subckt rom_vref VREF VDD VSS
* divider, one unit over nine
* Ten units of about 24 kOhm draw 7.5 uA at tt and leave VREF about 22 kOhm of source resistance.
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
* Nine units to VDD and one to VSS repeat the divider's ratio, so VREF follows a supply step or
* ramp with no RC lag (89 mV at once for a 100 mV step in 1 ns, in a one-off run) and holds
* while the four RL lines are resampled at each precharge.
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
XC10 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends rom_vref

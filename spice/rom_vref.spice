* rom_vref: the sense threshold source, VREF = 0.9 VDD.
* Ten equal res_high_po units (rom_res, ~24 kOhm each): one from VDD to VREF, nine from VREF
* to VSS. ~240 kOhm in all (7.5 uA at 1.8 V); VREF's Thevenin resistance is ~22 kOhm.
* Decap: ten equal cap_mim_m3_1 units, nine from VREF to VDD and one from VREF to VSS, so the
* capacitive ratio is the resistive one (9:1) and VREF follows VDD at every frequency: a supply
* ramp or a step moves VREF by 0.9 of it with no RC lag (design review R9). The same ~1 pF
* holds VREF while the four RL lines (~24 fF each) are resampled at each precharge.
* Kit capacitor: sky130_fd_pr__cap_mim_m3_1 w=7 l=7 (um): 2 fF/um2 x (7+0.15)^2 = 102 fF a unit
* at nominal (dw 0.15 um); 0.92 pF VREF-to-VDD, 0.10 pF VREF-to-VSS.
* Measured (a one-off run, each corner): divider current 6.2 (ss_cold) to 9.0 uA (ff_hot),
* 7.5 uA at tt; VREF/VDD = 0.900; a 100 mV VDD step in 1 ns moves VREF by 89 mV at once
* (the resistors' parasitic capacitance to VSS takes the other 1 mV, settled through the
* divider); on a 100 ns supply ramp from 0 V VREF is 4-5 mV under 0.9 VDD at mid-ramp.
* Interdigitate the units in layout (common gradient for R and C).
.subckt rom_vref VREF VDD VSS
* divider: one unit over nine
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
* decap: nine units VREF-to-VDD, one unit VREF-to-VSS (the divider's 9:1, capacitively)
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

.subckt rom_colmux BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SL0 SL1 SL2 SL3 MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD
* bit 0
Xm0 BL0 SL0 MUX_N0 VDD rom_mux
Xm1 BL1 SL0 MUX_N1 VDD rom_mux
Xm2 BL2 SL0 MUX_N2 VDD rom_mux
Xm3 BL3 SL0 MUX_N3 VDD rom_mux
* bit 1
Xm4 BL4 SL1 MUX_N0 VDD rom_mux
Xm5 BL5 SL1 MUX_N1 VDD rom_mux
Xm6 BL6 SL1 MUX_N2 VDD rom_mux
Xm7 BL7 SL1 MUX_N3 VDD rom_mux
* bit 2
Xm8 BL8 SL2 MUX_N0 VDD rom_mux
Xm9 BL9 SL2 MUX_N1 VDD rom_mux
Xm10 BL10 SL2 MUX_N2 VDD rom_mux
Xm11 BL11 SL2 MUX_N3 VDD rom_mux
* bit 3
Xm12 BL12 SL3 MUX_N0 VDD rom_mux
Xm13 BL13 SL3 MUX_N1 VDD rom_mux
Xm14 BL14 SL3 MUX_N2 VDD rom_mux
Xm15 BL15 SL3 MUX_N3 VDD rom_mux
* wire estimates, tied to VDD because the block has no VSS pin
Cw_SL0 SL0 VDD 1.6f  $ wire estimate: 16 um of met1 at 0.1 fF/um
Cw_SL1 SL1 VDD 1.6f  $ wire estimate: 16 um of met1 at 0.1 fF/um
Cw_SL2 SL2 VDD 1.6f  $ wire estimate: 16 um of met1 at 0.1 fF/um
Cw_SL3 SL3 VDD 1.6f  $ wire estimate: 16 um of met1 at 0.1 fF/um
.ends rom_colmux

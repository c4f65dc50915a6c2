.subckt rom_macro CLK CEN_N A0 A1 A2 A3 A4 A5 REF TRIM0 TRIM1 TRIM2 DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS
* address, enable and ref latches, start gate
xreg CLK CEN_N A0 A1 A2 A3 A4 A5 REF AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 START REFL VDD VSS rom_regs
* timing path; TRIM is static in user reads and changes only in precharge, so it is not latched
xtdec TRIM0 TRIM1 TRIM2 EN0 EN1 EN2 EN3 EN4 EN5 EN6 VDD VSS rom_trimdec
xtim START EN0 EN1 EN2 EN3 EN4 EN5 EN6 PRE_N TRIP WDC SAE RBL VDD VSS rom_timing

* rows
xpd AQ2 AQ3 AQ4 AQ5 REFL START WDC TRIP PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF VDD VSS rom_predec
xrd PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VDD VSS rom_rowdec
xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VSS rom_array

* columns and sensing
xcs AQ0 AQ1 MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD VSS rom_colsel
xcm BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SL0 SL1 SL2 SL3 MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD rom_colmux
xpc BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SL0 SL1 SL2 SL3 PRE_N PRE VDD VSS rom_precharge
xvr VREF VDD VSS rom_vref
xrl0 RL0 PRE_N PRE VREF VDD VSS rom_refline
xrl1 RL1 PRE_N PRE VREF VDD VSS rom_refline
xrl2 RL2 PRE_N PRE VREF VDD VSS rom_refline
xrl3 RL3 PRE_N PRE VREF VDD VSS rom_refline
xsa0 SL0 RL0 SAE DOUT0 VDD VSS rom_sa
xsa1 SL1 RL1 SAE DOUT1 VDD VSS rom_sa
xsa2 SL2 RL2 SAE DOUT2 VDD VSS rom_sa
xsa3 SL3 RL3 SAE DOUT3 VDD VSS rom_sa
.ends rom_macro

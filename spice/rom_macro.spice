.subckt rom_macro CLK CEN_N A0 A1 A2 A3 A4 A5 REF TRIM0 TRIM1 TRIM2 DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS
* registers
xfa0 CLK A0 VSS VSS VDD VDD AQ0 sky130_fd_sc_hd__dfxtp_1
xfa1 CLK A1 VSS VSS VDD VDD AQ1 sky130_fd_sc_hd__dfxtp_1
xfa2 CLK A2 VSS VSS VDD VDD AQ2 sky130_fd_sc_hd__dfxtp_1
xfa3 CLK A3 VSS VSS VDD VDD AQ3 sky130_fd_sc_hd__dfxtp_1
xfa4 CLK A4 VSS VSS VDD VDD AQ4 sky130_fd_sc_hd__dfxtp_1
xfa5 CLK A5 VSS VSS VDD VDD AQ5 sky130_fd_sc_hd__dfxtp_1
* enable toggle: start = tq xor tl rises one gate after the address flops
xen CEN_N VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_1
xtd TQ EN VSS VSS VDD VDD TD sky130_fd_sc_hd__xor2_1
xftq CLK TD VSS VSS VDD VDD TQ sky130_fd_sc_hd__dfxtp_4  $ x4: tq drives the xor2_4 that makes start
xltl TQ CLK VSS VSS VDD VDD TL sky130_fd_sc_hd__dlxtn_1
xst TQ TL VSS VSS VDD VDD START sky130_fd_sc_hd__xor2_4  $ x4: start carries the drawn timing block's wire and two inverters
* ref and trim latches, open in precharge
xlref REF PRE_N VSS VSS VDD VDD REFL sky130_fd_sc_hd__dlxtn_1
xlt0 TRIM0 PRE_N VSS VSS VDD VDD TRL0 sky130_fd_sc_hd__dlxtn_1
xlt1 TRIM1 PRE_N VSS VSS VDD VDD TRL1 sky130_fd_sc_hd__dlxtn_1
xlt2 TRIM2 PRE_N VSS VSS VDD VDD TRL2 sky130_fd_sc_hd__dlxtn_1
* timing path
xtdec TRL0 TRL1 TRL2 EN0 EN1 EN2 EN3 EN4 EN5 EN6 VDD VSS rom_trimdec
xtim START EN0 EN1 EN2 EN3 EN4 EN5 EN6 PRE_N TRIP WDC SAE RBL VDD VSS rom_timing

* rows
xpd AQ2 AQ3 AQ4 AQ5 REFL WDC TRIP PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF VDD VSS rom_predec
xrd PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VDD VSS rom_rowdec
xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VSS rom_array

* columns and sensing
xcs AQ0 AQ1 PRE_N MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD VSS rom_colsel
xcm BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SL0 SL1 SL2 SL3 MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD rom_colmux
xpc BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SL0 SL1 SL2 SL3 RL0 RL1 RL2 RL3 PRE_N VREF VDD VSS rom_precharge
xvr VREF VDD VSS rom_vref
xrl0 RL0 VDD VSS rom_refline
xrl1 RL1 VDD VSS rom_refline
xrl2 RL2 VDD VSS rom_refline
xrl3 RL3 VDD VSS rom_refline
xsa0 SL0 RL0 SAE DOUT0 VDD VSS rom_sa
xsa1 SL1 RL1 SAE DOUT1 VDD VSS rom_sa
xsa2 SL2 RL2 SAE DOUT2 VDD VSS rom_sa
xsa3 SL3 RL3 SAE DOUT3 VDD VSS rom_sa
.ends rom_macro

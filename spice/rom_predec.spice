.subckt rom_predec A2 A3 A4 A5 REFL START WDC DONE PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF VDD VSS
* address and reference complements
XiA2 A2 A2_N VDD VSS rom_inv
XiA3 A3 A3_N VDD VSS rom_inv
XiA4 A4 A4_N VDD VSS rom_inv
XiA5 A5 A5_N VDD VSS rom_inv
XiRF REFL REFL_N VDD VSS rom_inv

* a5 gated off in reference reads
XnD1 A5 REFL_N D1_N VDD VSS rom_nand2
XnD0 A5_N REFL_N D0_N VDD VSS rom_nand2
XiD1 D1_N D1 VDD VSS rom_inv
XiD0 D0_N D0 VDD VSS rom_inv

* pa decode, released by START and started by the delayed start
* The latches pass the next address while CLK is low and WDC is still low, so a pa line gated
* by WDC alone would rise in precharge. START falls before the latches' outputs move (by 26 ps
* at tt, and2b_4 against dlxtn_1) and holds every pa decode high until the next read.
XnPA0 START A4_N D0 PA0_N VDD VSS rom_nand3
XnPA1 START A4   D0 PA1_N VDD VSS rom_nand3
XnPA2 START A4_N D1 PA2_N VDD VSS rom_nand3
XnPA3 START A4   D1 PA3_N VDD VSS rom_nand3
XnPAR START REFL PAR_N VDD VSS rom_nand2
XgPA0 WDC PA0_N PA0 VDD VSS rom_pagate
XgPA1 WDC PA1_N PA1 VDD VSS rom_pagate
XgPA2 WDC PA2_N PA2 VDD VSS rom_pagate
XgPA3 WDC PA3_N PA3 VDD VSS rom_pagate
XgPAR WDC PAR_N PAR VDD VSS rom_pagate

* pb decode, ended by DONE
* The new row's pb line rises in precharge when DONE falls and stays up until the next trip.
* An address that reaches the latches after DONE has fallen swings the old row's line once more.
XnPB0 A3_N A2_N REFL_N PB0_N VDD VSS rom_nand3
XnPB1 A3_N A2   REFL_N PB1_N VDD VSS rom_nand3
XnPB2 A3   A2_N REFL_N PB2_N VDD VSS rom_nand3
XnPB3 A3   A2   REFL_N PB3_N VDD VSS rom_nand3
XgPB0 DONE PB0_N PB0 VDD VSS rom_pbgate
XgPB1 DONE PB1_N PB1 VDD VSS rom_pbgate
XgPB2 DONE PB2_N PB2 VDD VSS rom_pbgate
XgPB3 DONE PB3_N PB3 VDD VSS rom_pbgate
XgPBR DONE REFL_N PBREF VDD VSS rom_pbgate
.ends rom_predec

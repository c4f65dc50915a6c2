.subckt rom_predec A2 A3 A4 A5 REFL WDC DONE PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF VDD VSS
* address complements
XiA2 A2 A2_N VDD VSS rom_inv
XiA3 A3 A3_N VDD VSS rom_inv
XiA4 A4 A4_N VDD VSS rom_inv
XiA5 A5 A5_N VDD VSS rom_inv
XiRF REFL REFL_N VDD VSS rom_inv

* pa: static decode gated off in reference reads, started by the delayed start
XnPA0 A4_N A5_N REFL_N PA0_N VDD VSS rom_nand3
XnPA1 A4   A5_N REFL_N PA1_N VDD VSS rom_nand3
XnPA2 A4_N A5   REFL_N PA2_N VDD VSS rom_nand3
XnPA3 A4   A5   REFL_N PA3_N VDD VSS rom_nand3
XgPA0 WDC PA0_N PA0 VDD VSS rom_pagate
XgPA1 WDC PA1_N PA1 VDD VSS rom_pagate
XgPA2 WDC PA2_N PA2 VDD VSS rom_pagate
XgPA3 WDC PA3_N PA3 VDD VSS rom_pagate
XgPAR WDC REFL_N PAR VDD VSS rom_pagate

* pb: static decode, two gates from the address flops so that a new row is up before the
* delayed start, ended by done
XnPB0 A3_N A2_N PB0_N VDD VSS rom_nand2
XnPB1 A3_N A2   PB1_N VDD VSS rom_nand2
XnPB2 A3   A2_N PB2_N VDD VSS rom_nand2
XnPB3 A3   A2   PB3_N VDD VSS rom_nand2
XgPB0 DONE PB0_N PB0 VDD VSS rom_pbgate
XgPB1 DONE PB1_N PB1 VDD VSS rom_pbgate
XgPB2 DONE PB2_N PB2 VDD VSS rom_pbgate
XgPB3 DONE PB3_N PB3 VDD VSS rom_pbgate
XgPBR DONE REFL_N PBREF VDD VSS rom_pbgate
.ends rom_predec

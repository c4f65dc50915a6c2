* rom_predec: static predecoder of the wander-rom row address.
*   PA[i]  = (A[5:4] == i)                       static: NAND2 + INV
*   PB[j]  = (A[3:2] == j) & WLEN_D & !REFL      timed: NAND3 + INV
*   PBREF  = REFL & WLEN_D                       timed: NAND3 + INV, third input at VDD
* WLEN_D is the timing edge: it rises after A and REFL have settled. On every timed
* line it passes exactly one rom_nand3 (on input A, the nfet next to Y) and one rom_inv,
* so WL[r] and WLREF rise through the same depth and load. !REFL is folded into the A2
* literals (A2R0, A2R1) ahead of the edge, statically.
* Loads: each PA/PB/PBREF line drives 4 row NAND2 inputs + a wire estimate (both in
* rom_rowdec). Leaf sizes are in the xschem cells.
.subckt rom_predec A2 A3 A4 A5 REFL WLEN_D PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 PBREF VDD VSS

* complements of the address and of REFL (static)
XiA2 A2 A2_N VDD VSS rom_inv
XiA3 A3 A3_N VDD VSS rom_inv
XiA4 A4 A4_N VDD VSS rom_inv
XiA5 A5 A5_N VDD VSS rom_inv
XiRF REFL REFL_N VDD VSS rom_inv

* PA[i] = (A[5:4] == i), static
XnPA0 A4_N A5_N PA0_N VDD VSS rom_nand2
XnPA1 A4   A5_N PA1_N VDD VSS rom_nand2
XnPA2 A4_N A5   PA2_N VDD VSS rom_nand2
XnPA3 A4   A5   PA3_N VDD VSS rom_nand2
XiPA0 PA0_N PA0 VDD VSS rom_inv
XiPA1 PA1_N PA1 VDD VSS rom_inv
XiPA2 PA2_N PA2 VDD VSS rom_inv
XiPA3 PA3_N PA3 VDD VSS rom_inv

* A2 literals gated by !REFL, static: A2R1 = A2 & !REFL, A2R0 = !A2 & !REFL
XnR0 A2_N REFL_N A2R0_N VDD VSS rom_nand2
XnR1 A2   REFL_N A2R1_N VDD VSS rom_nand2
XiR0 A2R0_N A2R0 VDD VSS rom_inv
XiR1 A2R1_N A2R1 VDD VSS rom_inv

* PB[j] = (A[3:2] == j) & WLEN_D & !REFL: WLEN_D on input A of each NAND3
XnPB0 WLEN_D A3_N A2R0 PB0_N VDD VSS rom_nand3
XnPB1 WLEN_D A3_N A2R1 PB1_N VDD VSS rom_nand3
XnPB2 WLEN_D A3   A2R0 PB2_N VDD VSS rom_nand3
XnPB3 WLEN_D A3   A2R1 PB3_N VDD VSS rom_nand3
XiPB0 PB0_N PB0 VDD VSS rom_inv
XiPB1 PB1_N PB1 VDD VSS rom_inv
XiPB2 PB2_N PB2 VDD VSS rom_inv
XiPB3 PB3_N PB3 VDD VSS rom_inv

* PBREF = REFL & WLEN_D: the same NAND3 (third input at VDD, its nfet always on, as the
* static inputs of the PB gates are when they fire) and the same INV
XnPBR WLEN_D REFL VDD PBREF_N VDD VSS rom_nand3
XiPBR PBREF_N PBREF VDD VSS rom_inv
.ends rom_predec

* rom_rowdec: wander-rom row gates and wordline drivers.
*   WL[4i+j] = PA_i & PB_j : rom_nand2 (A = PB_j, the timed input next to Y; B = PA_i)
*              + rom_wldrv
*   WLREF    = PBREF & VDD : rom_nand2 (B at VDD) + rom_wldrv, the same depth as a data row
* Each timed line (PB_j, PBREF) and each PA_i line drives 4 NAND2 inputs: PBREF gets 3 dummy
* NAND2 inputs with B at VSS (their outputs stay high), as a PB line sees 3 rows whose PA is
* low. The wordline loads (16 cells, edge dummy, wire estimate) are in rom_array.
* Lines are written out one by one (no m=).
.subckt rom_rowdec PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 PBREF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VDD VSS

* wire estimates: predecode lines run along the 17 rows of the decoder (~1.0 um row pitch)
Cw_PA0 PA0 VSS 2f  $ wire estimate: 20 um of met1 at 0.1 fF/um
Cw_PA1 PA1 VSS 2f  $ wire estimate: 20 um of met1 at 0.1 fF/um
Cw_PA2 PA2 VSS 2f  $ wire estimate: 20 um of met1 at 0.1 fF/um
Cw_PA3 PA3 VSS 2f  $ wire estimate: 20 um of met1 at 0.1 fF/um
Cw_PB0 PB0 VSS 2f  $ wire estimate: 20 um of met1 at 0.1 fF/um
Cw_PB1 PB1 VSS 2f  $ wire estimate: 20 um of met1 at 0.1 fF/um
Cw_PB2 PB2 VSS 2f  $ wire estimate: 20 um of met1 at 0.1 fF/um
Cw_PB3 PB3 VSS 2f  $ wire estimate: 20 um of met1 at 0.1 fF/um
Cw_PBREF PBREF VSS 2f  $ wire estimate: 20 um of met1 at 0.1 fF/um

* data rows: row r = 4i + j
Xn0 PB0 PA0 WLB0 VDD VSS rom_nand2
Xd0 WLB0 WL0 VDD VSS rom_wldrv
Xn1 PB1 PA0 WLB1 VDD VSS rom_nand2
Xd1 WLB1 WL1 VDD VSS rom_wldrv
Xn2 PB2 PA0 WLB2 VDD VSS rom_nand2
Xd2 WLB2 WL2 VDD VSS rom_wldrv
Xn3 PB3 PA0 WLB3 VDD VSS rom_nand2
Xd3 WLB3 WL3 VDD VSS rom_wldrv
Xn4 PB0 PA1 WLB4 VDD VSS rom_nand2
Xd4 WLB4 WL4 VDD VSS rom_wldrv
Xn5 PB1 PA1 WLB5 VDD VSS rom_nand2
Xd5 WLB5 WL5 VDD VSS rom_wldrv
Xn6 PB2 PA1 WLB6 VDD VSS rom_nand2
Xd6 WLB6 WL6 VDD VSS rom_wldrv
Xn7 PB3 PA1 WLB7 VDD VSS rom_nand2
Xd7 WLB7 WL7 VDD VSS rom_wldrv
Xn8 PB0 PA2 WLB8 VDD VSS rom_nand2
Xd8 WLB8 WL8 VDD VSS rom_wldrv
Xn9 PB1 PA2 WLB9 VDD VSS rom_nand2
Xd9 WLB9 WL9 VDD VSS rom_wldrv
Xn10 PB2 PA2 WLB10 VDD VSS rom_nand2
Xd10 WLB10 WL10 VDD VSS rom_wldrv
Xn11 PB3 PA2 WLB11 VDD VSS rom_nand2
Xd11 WLB11 WL11 VDD VSS rom_wldrv
Xn12 PB0 PA3 WLB12 VDD VSS rom_nand2
Xd12 WLB12 WL12 VDD VSS rom_wldrv
Xn13 PB1 PA3 WLB13 VDD VSS rom_nand2
Xd13 WLB13 WL13 VDD VSS rom_wldrv
Xn14 PB2 PA3 WLB14 VDD VSS rom_nand2
Xd14 WLB14 WL14 VDD VSS rom_wldrv
Xn15 PB3 PA3 WLB15 VDD VSS rom_nand2
Xd15 WLB15 WL15 VDD VSS rom_wldrv

* reference row: the same NAND2 + driver, B at VDD
XnREF PBREF VDD WLBREF VDD VSS rom_nand2
XdREF WLBREF WLREF VDD VSS rom_wldrv
* PBREF load match: 3 NAND2 inputs with B at VSS, as the 3 unselected rows of a PB line
XnREFD0 PBREF VSS NREFD0 VDD VSS rom_nand2
XnREFD1 PBREF VSS NREFD1 VDD VSS rom_nand2
XnREFD2 PBREF VSS NREFD2 VDD VSS rom_nand2
.ends rom_rowdec

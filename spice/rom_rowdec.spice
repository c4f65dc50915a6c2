.subckt rom_rowdec PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VDD VSS

* wire estimates, 20 um of met1 each
Cw_PA0 PA0 VSS 2f
Cw_PA1 PA1 VSS 2f
Cw_PA2 PA2 VSS 2f
Cw_PA3 PA3 VSS 2f
Cw_PB0 PB0 VSS 2f
Cw_PB1 PB1 VSS 2f
Cw_PB2 PB2 VSS 2f
Cw_PB3 PB3 VSS 2f
Cw_PBREF PBREF VSS 2f
Cw_PAR PAR VSS 2f

* rows: pa on the gate next to the output, pb on the large pfet, row r = 4i + j
Xn0 PA0 PB0 WLB0 VDD VSS rom_rowg
Xd0 WLB0 WL0 VDD VSS rom_wldrv
Xn1 PA0 PB1 WLB1 VDD VSS rom_rowg
Xd1 WLB1 WL1 VDD VSS rom_wldrv
Xn2 PA0 PB2 WLB2 VDD VSS rom_rowg
Xd2 WLB2 WL2 VDD VSS rom_wldrv
Xn3 PA0 PB3 WLB3 VDD VSS rom_rowg
Xd3 WLB3 WL3 VDD VSS rom_wldrv
Xn4 PA1 PB0 WLB4 VDD VSS rom_rowg
Xd4 WLB4 WL4 VDD VSS rom_wldrv
Xn5 PA1 PB1 WLB5 VDD VSS rom_rowg
Xd5 WLB5 WL5 VDD VSS rom_wldrv
Xn6 PA1 PB2 WLB6 VDD VSS rom_rowg
Xd6 WLB6 WL6 VDD VSS rom_wldrv
Xn7 PA1 PB3 WLB7 VDD VSS rom_rowg
Xd7 WLB7 WL7 VDD VSS rom_wldrv
Xn8 PA2 PB0 WLB8 VDD VSS rom_rowg
Xd8 WLB8 WL8 VDD VSS rom_wldrv
Xn9 PA2 PB1 WLB9 VDD VSS rom_rowg
Xd9 WLB9 WL9 VDD VSS rom_wldrv
Xn10 PA2 PB2 WLB10 VDD VSS rom_rowg
Xd10 WLB10 WL10 VDD VSS rom_wldrv
Xn11 PA2 PB3 WLB11 VDD VSS rom_rowg
Xd11 WLB11 WL11 VDD VSS rom_wldrv
Xn12 PA3 PB0 WLB12 VDD VSS rom_rowg
Xd12 WLB12 WL12 VDD VSS rom_wldrv
Xn13 PA3 PB1 WLB13 VDD VSS rom_rowg
Xd13 WLB13 WL13 VDD VSS rom_wldrv
Xn14 PA3 PB2 WLB14 VDD VSS rom_rowg
Xd14 WLB14 WL14 VDD VSS rom_wldrv
Xn15 PA3 PB3 WLB15 VDD VSS rom_rowg
Xd15 WLB15 WL15 VDD VSS rom_wldrv

* reference row, pbref and par carry four row gates as pb and pa lines do
XnREF PAR PBREF WLBREF VDD VSS rom_rowg
XdREF WLBREF WLREF VDD VSS rom_wldrv
XnREFD0 VSS PBREF NREFD0 VDD VSS rom_rowg
XnREFD1 VSS PBREF NREFD1 VDD VSS rom_rowg
XnREFD2 VSS PBREF NREFD2 VDD VSS rom_rowg
XnREFD3 PAR VSS NREFD3 VDD VSS rom_rowg
XnREFD4 PAR VSS NREFD4 VDD VSS rom_rowg
XnREFD5 PAR VSS NREFD5 VDD VSS rom_rowg
.ends rom_rowdec

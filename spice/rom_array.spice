* rom_array: wander-rom cell array, 16 rows x 16 columns + reference row + dummy drains.
* GENERATED FILE, DO NOT EDIT. Made by:
*   tclsh rom/gen_array.tcl tests/cases/test_code.txt spice/rom_array.spice
* from the code file tests/cases/test_code.txt. Change the code file or rom/gen_array.tcl and run it again.
*
* word w: row r = w >> 2 (A[5:2]), s = w & 3 (A[1:0]); bit b of word w is column 4b+s.
* stored 0 = rom_cell (drain contacted to BL); stored 1 = rom_cell_nc (no drain contact).
* reference row (WLREF): cell (b,s) stores (b+s) mod 2; as bit3..bit0 its words read
*   s=0: 1010, s=1: 0101, s=2: 1010, s=3: 0101.
* dummy drains: rom_cell with WL at VSS at each column's foot, 17 - (stored 0s of the
*   column, reference row included), so every bitline carries 17 contacted drains.
* edge dummy: one rom_cell_nc per wordline (BL at VSS): 16 cells + 1 dummy gate a row.
* wire estimates (plain C): cell pitch 1.0 um along a bitline, 1.5 um along a
*   wordline; bitline 17 pitches of met1; wordline 16 pitches of poly under a met1 strap.
.subckt rom_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VSS

* row 0: words 0..3 = 0000 0101 0110 1001
Xr0c0 BL0 WL0 VSS rom_cell
Xr0c1 BL1 WL0 VSS rom_cell_nc
Xr0c2 BL2 WL0 VSS rom_cell
Xr0c3 BL3 WL0 VSS rom_cell_nc
Xr0c4 BL4 WL0 VSS rom_cell
Xr0c5 BL5 WL0 VSS rom_cell
Xr0c6 BL6 WL0 VSS rom_cell_nc
Xr0c7 BL7 WL0 VSS rom_cell
Xr0c8 BL8 WL0 VSS rom_cell
Xr0c9 BL9 WL0 VSS rom_cell_nc
Xr0c10 BL10 WL0 VSS rom_cell_nc
Xr0c11 BL11 WL0 VSS rom_cell
Xr0c12 BL12 WL0 VSS rom_cell
Xr0c13 BL13 WL0 VSS rom_cell
Xr0c14 BL14 WL0 VSS rom_cell
Xr0c15 BL15 WL0 VSS rom_cell_nc
Xr0e VSS WL0 VSS rom_cell_nc

* row 1: words 4..7 = 0010 1100 1001 0110
Xr1c0 BL0 WL1 VSS rom_cell
Xr1c1 BL1 WL1 VSS rom_cell
Xr1c2 BL2 WL1 VSS rom_cell_nc
Xr1c3 BL3 WL1 VSS rom_cell
Xr1c4 BL4 WL1 VSS rom_cell_nc
Xr1c5 BL5 WL1 VSS rom_cell
Xr1c6 BL6 WL1 VSS rom_cell
Xr1c7 BL7 WL1 VSS rom_cell_nc
Xr1c8 BL8 WL1 VSS rom_cell
Xr1c9 BL9 WL1 VSS rom_cell_nc
Xr1c10 BL10 WL1 VSS rom_cell
Xr1c11 BL11 WL1 VSS rom_cell_nc
Xr1c12 BL12 WL1 VSS rom_cell
Xr1c13 BL13 WL1 VSS rom_cell_nc
Xr1c14 BL14 WL1 VSS rom_cell_nc
Xr1c15 BL15 WL1 VSS rom_cell
Xr1e VSS WL1 VSS rom_cell_nc

* row 2: words 8..11 = 0100 0101 0110 1001
Xr2c0 BL0 WL2 VSS rom_cell
Xr2c1 BL1 WL2 VSS rom_cell_nc
Xr2c2 BL2 WL2 VSS rom_cell
Xr2c3 BL3 WL2 VSS rom_cell_nc
Xr2c4 BL4 WL2 VSS rom_cell
Xr2c5 BL5 WL2 VSS rom_cell
Xr2c6 BL6 WL2 VSS rom_cell_nc
Xr2c7 BL7 WL2 VSS rom_cell
Xr2c8 BL8 WL2 VSS rom_cell_nc
Xr2c9 BL9 WL2 VSS rom_cell_nc
Xr2c10 BL10 WL2 VSS rom_cell_nc
Xr2c11 BL11 WL2 VSS rom_cell
Xr2c12 BL12 WL2 VSS rom_cell
Xr2c13 BL13 WL2 VSS rom_cell
Xr2c14 BL14 WL2 VSS rom_cell
Xr2c15 BL15 WL2 VSS rom_cell_nc
Xr2e VSS WL2 VSS rom_cell_nc

* row 3: words 12..15 = 0110 1100 1001 0110
Xr3c0 BL0 WL3 VSS rom_cell
Xr3c1 BL1 WL3 VSS rom_cell
Xr3c2 BL2 WL3 VSS rom_cell_nc
Xr3c3 BL3 WL3 VSS rom_cell
Xr3c4 BL4 WL3 VSS rom_cell_nc
Xr3c5 BL5 WL3 VSS rom_cell
Xr3c6 BL6 WL3 VSS rom_cell
Xr3c7 BL7 WL3 VSS rom_cell_nc
Xr3c8 BL8 WL3 VSS rom_cell_nc
Xr3c9 BL9 WL3 VSS rom_cell_nc
Xr3c10 BL10 WL3 VSS rom_cell
Xr3c11 BL11 WL3 VSS rom_cell_nc
Xr3c12 BL12 WL3 VSS rom_cell
Xr3c13 BL13 WL3 VSS rom_cell_nc
Xr3c14 BL14 WL3 VSS rom_cell_nc
Xr3c15 BL15 WL3 VSS rom_cell
Xr3e VSS WL3 VSS rom_cell_nc

* row 4: words 16..19 = 1000 0101 0110 1001
Xr4c0 BL0 WL4 VSS rom_cell
Xr4c1 BL1 WL4 VSS rom_cell_nc
Xr4c2 BL2 WL4 VSS rom_cell
Xr4c3 BL3 WL4 VSS rom_cell_nc
Xr4c4 BL4 WL4 VSS rom_cell
Xr4c5 BL5 WL4 VSS rom_cell
Xr4c6 BL6 WL4 VSS rom_cell_nc
Xr4c7 BL7 WL4 VSS rom_cell
Xr4c8 BL8 WL4 VSS rom_cell
Xr4c9 BL9 WL4 VSS rom_cell_nc
Xr4c10 BL10 WL4 VSS rom_cell_nc
Xr4c11 BL11 WL4 VSS rom_cell
Xr4c12 BL12 WL4 VSS rom_cell_nc
Xr4c13 BL13 WL4 VSS rom_cell
Xr4c14 BL14 WL4 VSS rom_cell
Xr4c15 BL15 WL4 VSS rom_cell_nc
Xr4e VSS WL4 VSS rom_cell_nc

* row 5: words 20..23 = 1010 1100 1001 0110
Xr5c0 BL0 WL5 VSS rom_cell
Xr5c1 BL1 WL5 VSS rom_cell
Xr5c2 BL2 WL5 VSS rom_cell_nc
Xr5c3 BL3 WL5 VSS rom_cell
Xr5c4 BL4 WL5 VSS rom_cell_nc
Xr5c5 BL5 WL5 VSS rom_cell
Xr5c6 BL6 WL5 VSS rom_cell
Xr5c7 BL7 WL5 VSS rom_cell_nc
Xr5c8 BL8 WL5 VSS rom_cell
Xr5c9 BL9 WL5 VSS rom_cell_nc
Xr5c10 BL10 WL5 VSS rom_cell
Xr5c11 BL11 WL5 VSS rom_cell_nc
Xr5c12 BL12 WL5 VSS rom_cell_nc
Xr5c13 BL13 WL5 VSS rom_cell_nc
Xr5c14 BL14 WL5 VSS rom_cell_nc
Xr5c15 BL15 WL5 VSS rom_cell
Xr5e VSS WL5 VSS rom_cell_nc

* row 6: words 24..27 = 1100 0101 0110 1001
Xr6c0 BL0 WL6 VSS rom_cell
Xr6c1 BL1 WL6 VSS rom_cell_nc
Xr6c2 BL2 WL6 VSS rom_cell
Xr6c3 BL3 WL6 VSS rom_cell_nc
Xr6c4 BL4 WL6 VSS rom_cell
Xr6c5 BL5 WL6 VSS rom_cell
Xr6c6 BL6 WL6 VSS rom_cell_nc
Xr6c7 BL7 WL6 VSS rom_cell
Xr6c8 BL8 WL6 VSS rom_cell_nc
Xr6c9 BL9 WL6 VSS rom_cell_nc
Xr6c10 BL10 WL6 VSS rom_cell_nc
Xr6c11 BL11 WL6 VSS rom_cell
Xr6c12 BL12 WL6 VSS rom_cell_nc
Xr6c13 BL13 WL6 VSS rom_cell
Xr6c14 BL14 WL6 VSS rom_cell
Xr6c15 BL15 WL6 VSS rom_cell_nc
Xr6e VSS WL6 VSS rom_cell_nc

* row 7: words 28..31 = 1110 1100 1001 0110
Xr7c0 BL0 WL7 VSS rom_cell
Xr7c1 BL1 WL7 VSS rom_cell
Xr7c2 BL2 WL7 VSS rom_cell_nc
Xr7c3 BL3 WL7 VSS rom_cell
Xr7c4 BL4 WL7 VSS rom_cell_nc
Xr7c5 BL5 WL7 VSS rom_cell
Xr7c6 BL6 WL7 VSS rom_cell
Xr7c7 BL7 WL7 VSS rom_cell_nc
Xr7c8 BL8 WL7 VSS rom_cell_nc
Xr7c9 BL9 WL7 VSS rom_cell_nc
Xr7c10 BL10 WL7 VSS rom_cell
Xr7c11 BL11 WL7 VSS rom_cell_nc
Xr7c12 BL12 WL7 VSS rom_cell_nc
Xr7c13 BL13 WL7 VSS rom_cell_nc
Xr7c14 BL14 WL7 VSS rom_cell_nc
Xr7c15 BL15 WL7 VSS rom_cell
Xr7e VSS WL7 VSS rom_cell_nc

* row 8: words 32..35 = 1110 0111 0110 1001
Xr8c0 BL0 WL8 VSS rom_cell
Xr8c1 BL1 WL8 VSS rom_cell_nc
Xr8c2 BL2 WL8 VSS rom_cell
Xr8c3 BL3 WL8 VSS rom_cell_nc
Xr8c4 BL4 WL8 VSS rom_cell_nc
Xr8c5 BL5 WL8 VSS rom_cell_nc
Xr8c6 BL6 WL8 VSS rom_cell_nc
Xr8c7 BL7 WL8 VSS rom_cell
Xr8c8 BL8 WL8 VSS rom_cell_nc
Xr8c9 BL9 WL8 VSS rom_cell_nc
Xr8c10 BL10 WL8 VSS rom_cell_nc
Xr8c11 BL11 WL8 VSS rom_cell
Xr8c12 BL12 WL8 VSS rom_cell_nc
Xr8c13 BL13 WL8 VSS rom_cell
Xr8c14 BL14 WL8 VSS rom_cell
Xr8c15 BL15 WL8 VSS rom_cell_nc
Xr8e VSS WL8 VSS rom_cell_nc

* row 9: words 36..39 = 1100 1100 1001 0110
Xr9c0 BL0 WL9 VSS rom_cell
Xr9c1 BL1 WL9 VSS rom_cell
Xr9c2 BL2 WL9 VSS rom_cell_nc
Xr9c3 BL3 WL9 VSS rom_cell
Xr9c4 BL4 WL9 VSS rom_cell
Xr9c5 BL5 WL9 VSS rom_cell
Xr9c6 BL6 WL9 VSS rom_cell
Xr9c7 BL7 WL9 VSS rom_cell_nc
Xr9c8 BL8 WL9 VSS rom_cell_nc
Xr9c9 BL9 WL9 VSS rom_cell_nc
Xr9c10 BL10 WL9 VSS rom_cell
Xr9c11 BL11 WL9 VSS rom_cell_nc
Xr9c12 BL12 WL9 VSS rom_cell_nc
Xr9c13 BL13 WL9 VSS rom_cell_nc
Xr9c14 BL14 WL9 VSS rom_cell_nc
Xr9c15 BL15 WL9 VSS rom_cell
Xr9e VSS WL9 VSS rom_cell_nc

* row 10: words 40..43 = 1010 0101 0110 1001
Xr10c0 BL0 WL10 VSS rom_cell
Xr10c1 BL1 WL10 VSS rom_cell_nc
Xr10c2 BL2 WL10 VSS rom_cell
Xr10c3 BL3 WL10 VSS rom_cell_nc
Xr10c4 BL4 WL10 VSS rom_cell_nc
Xr10c5 BL5 WL10 VSS rom_cell
Xr10c6 BL6 WL10 VSS rom_cell_nc
Xr10c7 BL7 WL10 VSS rom_cell
Xr10c8 BL8 WL10 VSS rom_cell
Xr10c9 BL9 WL10 VSS rom_cell_nc
Xr10c10 BL10 WL10 VSS rom_cell_nc
Xr10c11 BL11 WL10 VSS rom_cell
Xr10c12 BL12 WL10 VSS rom_cell_nc
Xr10c13 BL13 WL10 VSS rom_cell
Xr10c14 BL14 WL10 VSS rom_cell
Xr10c15 BL15 WL10 VSS rom_cell_nc
Xr10e VSS WL10 VSS rom_cell_nc

* row 11: words 44..47 = 1000 1100 1001 0110
Xr11c0 BL0 WL11 VSS rom_cell
Xr11c1 BL1 WL11 VSS rom_cell
Xr11c2 BL2 WL11 VSS rom_cell_nc
Xr11c3 BL3 WL11 VSS rom_cell
Xr11c4 BL4 WL11 VSS rom_cell
Xr11c5 BL5 WL11 VSS rom_cell
Xr11c6 BL6 WL11 VSS rom_cell
Xr11c7 BL7 WL11 VSS rom_cell_nc
Xr11c8 BL8 WL11 VSS rom_cell
Xr11c9 BL9 WL11 VSS rom_cell_nc
Xr11c10 BL10 WL11 VSS rom_cell
Xr11c11 BL11 WL11 VSS rom_cell_nc
Xr11c12 BL12 WL11 VSS rom_cell_nc
Xr11c13 BL13 WL11 VSS rom_cell_nc
Xr11c14 BL14 WL11 VSS rom_cell_nc
Xr11c15 BL15 WL11 VSS rom_cell
Xr11e VSS WL11 VSS rom_cell_nc

* row 12: words 48..51 = 0110 0101 0110 1001
Xr12c0 BL0 WL12 VSS rom_cell
Xr12c1 BL1 WL12 VSS rom_cell_nc
Xr12c2 BL2 WL12 VSS rom_cell
Xr12c3 BL3 WL12 VSS rom_cell_nc
Xr12c4 BL4 WL12 VSS rom_cell_nc
Xr12c5 BL5 WL12 VSS rom_cell
Xr12c6 BL6 WL12 VSS rom_cell_nc
Xr12c7 BL7 WL12 VSS rom_cell
Xr12c8 BL8 WL12 VSS rom_cell_nc
Xr12c9 BL9 WL12 VSS rom_cell_nc
Xr12c10 BL10 WL12 VSS rom_cell_nc
Xr12c11 BL11 WL12 VSS rom_cell
Xr12c12 BL12 WL12 VSS rom_cell
Xr12c13 BL13 WL12 VSS rom_cell
Xr12c14 BL14 WL12 VSS rom_cell
Xr12c15 BL15 WL12 VSS rom_cell_nc
Xr12e VSS WL12 VSS rom_cell_nc

* row 13: words 52..55 = 0100 1100 1001 0110
Xr13c0 BL0 WL13 VSS rom_cell
Xr13c1 BL1 WL13 VSS rom_cell
Xr13c2 BL2 WL13 VSS rom_cell_nc
Xr13c3 BL3 WL13 VSS rom_cell
Xr13c4 BL4 WL13 VSS rom_cell
Xr13c5 BL5 WL13 VSS rom_cell
Xr13c6 BL6 WL13 VSS rom_cell
Xr13c7 BL7 WL13 VSS rom_cell_nc
Xr13c8 BL8 WL13 VSS rom_cell_nc
Xr13c9 BL9 WL13 VSS rom_cell_nc
Xr13c10 BL10 WL13 VSS rom_cell
Xr13c11 BL11 WL13 VSS rom_cell_nc
Xr13c12 BL12 WL13 VSS rom_cell
Xr13c13 BL13 WL13 VSS rom_cell_nc
Xr13c14 BL14 WL13 VSS rom_cell_nc
Xr13c15 BL15 WL13 VSS rom_cell
Xr13e VSS WL13 VSS rom_cell_nc

* row 14: words 56..59 = 0010 0101 0110 1001
Xr14c0 BL0 WL14 VSS rom_cell
Xr14c1 BL1 WL14 VSS rom_cell_nc
Xr14c2 BL2 WL14 VSS rom_cell
Xr14c3 BL3 WL14 VSS rom_cell_nc
Xr14c4 BL4 WL14 VSS rom_cell_nc
Xr14c5 BL5 WL14 VSS rom_cell
Xr14c6 BL6 WL14 VSS rom_cell_nc
Xr14c7 BL7 WL14 VSS rom_cell
Xr14c8 BL8 WL14 VSS rom_cell
Xr14c9 BL9 WL14 VSS rom_cell_nc
Xr14c10 BL10 WL14 VSS rom_cell_nc
Xr14c11 BL11 WL14 VSS rom_cell
Xr14c12 BL12 WL14 VSS rom_cell
Xr14c13 BL13 WL14 VSS rom_cell
Xr14c14 BL14 WL14 VSS rom_cell
Xr14c15 BL15 WL14 VSS rom_cell_nc
Xr14e VSS WL14 VSS rom_cell_nc

* row 15: words 60..63 = 1010 0101 0110 1001
Xr15c0 BL0 WL15 VSS rom_cell
Xr15c1 BL1 WL15 VSS rom_cell_nc
Xr15c2 BL2 WL15 VSS rom_cell
Xr15c3 BL3 WL15 VSS rom_cell_nc
Xr15c4 BL4 WL15 VSS rom_cell_nc
Xr15c5 BL5 WL15 VSS rom_cell
Xr15c6 BL6 WL15 VSS rom_cell_nc
Xr15c7 BL7 WL15 VSS rom_cell
Xr15c8 BL8 WL15 VSS rom_cell
Xr15c9 BL9 WL15 VSS rom_cell_nc
Xr15c10 BL10 WL15 VSS rom_cell_nc
Xr15c11 BL11 WL15 VSS rom_cell
Xr15c12 BL12 WL15 VSS rom_cell_nc
Xr15c13 BL13 WL15 VSS rom_cell
Xr15c14 BL14 WL15 VSS rom_cell
Xr15c15 BL15 WL15 VSS rom_cell_nc
Xr15e VSS WL15 VSS rom_cell_nc

* reference row: (b+s) mod 2
Xrefc0 BL0 WLREF VSS rom_cell
Xrefc1 BL1 WLREF VSS rom_cell_nc
Xrefc2 BL2 WLREF VSS rom_cell
Xrefc3 BL3 WLREF VSS rom_cell_nc
Xrefc4 BL4 WLREF VSS rom_cell_nc
Xrefc5 BL5 WLREF VSS rom_cell
Xrefc6 BL6 WLREF VSS rom_cell_nc
Xrefc7 BL7 WLREF VSS rom_cell
Xrefc8 BL8 WLREF VSS rom_cell
Xrefc9 BL9 WLREF VSS rom_cell_nc
Xrefc10 BL10 WLREF VSS rom_cell
Xrefc11 BL11 WLREF VSS rom_cell_nc
Xrefc12 BL12 WLREF VSS rom_cell_nc
Xrefc13 BL13 WLREF VSS rom_cell
Xrefc14 BL14 WLREF VSS rom_cell_nc
Xrefc15 BL15 WLREF VSS rom_cell
Xrefe VSS WLREF VSS rom_cell_nc

* dummy drains at each column's foot: contacted, gate at VSS
* column 0: stored 0s 17, dummies 0
* column 1: stored 0s 7, dummies 10
Xd1_0 BL1 VSS VSS rom_cell
Xd1_1 BL1 VSS VSS rom_cell
Xd1_2 BL1 VSS VSS rom_cell
Xd1_3 BL1 VSS VSS rom_cell
Xd1_4 BL1 VSS VSS rom_cell
Xd1_5 BL1 VSS VSS rom_cell
Xd1_6 BL1 VSS VSS rom_cell
Xd1_7 BL1 VSS VSS rom_cell
Xd1_8 BL1 VSS VSS rom_cell
Xd1_9 BL1 VSS VSS rom_cell
* column 2: stored 0s 10, dummies 7
Xd2_0 BL2 VSS VSS rom_cell
Xd2_1 BL2 VSS VSS rom_cell
Xd2_2 BL2 VSS VSS rom_cell
Xd2_3 BL2 VSS VSS rom_cell
Xd2_4 BL2 VSS VSS rom_cell
Xd2_5 BL2 VSS VSS rom_cell
Xd2_6 BL2 VSS VSS rom_cell
* column 3: stored 0s 7, dummies 10
Xd3_0 BL3 VSS VSS rom_cell
Xd3_1 BL3 VSS VSS rom_cell
Xd3_2 BL3 VSS VSS rom_cell
Xd3_3 BL3 VSS VSS rom_cell
Xd3_4 BL3 VSS VSS rom_cell
Xd3_5 BL3 VSS VSS rom_cell
Xd3_6 BL3 VSS VSS rom_cell
Xd3_7 BL3 VSS VSS rom_cell
Xd3_8 BL3 VSS VSS rom_cell
Xd3_9 BL3 VSS VSS rom_cell
* column 4: stored 0s 7, dummies 10
Xd4_0 BL4 VSS VSS rom_cell
Xd4_1 BL4 VSS VSS rom_cell
Xd4_2 BL4 VSS VSS rom_cell
Xd4_3 BL4 VSS VSS rom_cell
Xd4_4 BL4 VSS VSS rom_cell
Xd4_5 BL4 VSS VSS rom_cell
Xd4_6 BL4 VSS VSS rom_cell
Xd4_7 BL4 VSS VSS rom_cell
Xd4_8 BL4 VSS VSS rom_cell
Xd4_9 BL4 VSS VSS rom_cell
* column 5: stored 0s 16, dummies 1
Xd5_0 BL5 VSS VSS rom_cell
* column 6: stored 0s 7, dummies 10
Xd6_0 BL6 VSS VSS rom_cell
Xd6_1 BL6 VSS VSS rom_cell
Xd6_2 BL6 VSS VSS rom_cell
Xd6_3 BL6 VSS VSS rom_cell
Xd6_4 BL6 VSS VSS rom_cell
Xd6_5 BL6 VSS VSS rom_cell
Xd6_6 BL6 VSS VSS rom_cell
Xd6_7 BL6 VSS VSS rom_cell
Xd6_8 BL6 VSS VSS rom_cell
Xd6_9 BL6 VSS VSS rom_cell
* column 7: stored 0s 10, dummies 7
Xd7_0 BL7 VSS VSS rom_cell
Xd7_1 BL7 VSS VSS rom_cell
Xd7_2 BL7 VSS VSS rom_cell
Xd7_3 BL7 VSS VSS rom_cell
Xd7_4 BL7 VSS VSS rom_cell
Xd7_5 BL7 VSS VSS rom_cell
Xd7_6 BL7 VSS VSS rom_cell
* column 8: stored 0s 9, dummies 8
Xd8_0 BL8 VSS VSS rom_cell
Xd8_1 BL8 VSS VSS rom_cell
Xd8_2 BL8 VSS VSS rom_cell
Xd8_3 BL8 VSS VSS rom_cell
Xd8_4 BL8 VSS VSS rom_cell
Xd8_5 BL8 VSS VSS rom_cell
Xd8_6 BL8 VSS VSS rom_cell
Xd8_7 BL8 VSS VSS rom_cell
* column 9: stored 0s 0, dummies 17
Xd9_0 BL9 VSS VSS rom_cell
Xd9_1 BL9 VSS VSS rom_cell
Xd9_2 BL9 VSS VSS rom_cell
Xd9_3 BL9 VSS VSS rom_cell
Xd9_4 BL9 VSS VSS rom_cell
Xd9_5 BL9 VSS VSS rom_cell
Xd9_6 BL9 VSS VSS rom_cell
Xd9_7 BL9 VSS VSS rom_cell
Xd9_8 BL9 VSS VSS rom_cell
Xd9_9 BL9 VSS VSS rom_cell
Xd9_10 BL9 VSS VSS rom_cell
Xd9_11 BL9 VSS VSS rom_cell
Xd9_12 BL9 VSS VSS rom_cell
Xd9_13 BL9 VSS VSS rom_cell
Xd9_14 BL9 VSS VSS rom_cell
Xd9_15 BL9 VSS VSS rom_cell
Xd9_16 BL9 VSS VSS rom_cell
* column 10: stored 0s 8, dummies 9
Xd10_0 BL10 VSS VSS rom_cell
Xd10_1 BL10 VSS VSS rom_cell
Xd10_2 BL10 VSS VSS rom_cell
Xd10_3 BL10 VSS VSS rom_cell
Xd10_4 BL10 VSS VSS rom_cell
Xd10_5 BL10 VSS VSS rom_cell
Xd10_6 BL10 VSS VSS rom_cell
Xd10_7 BL10 VSS VSS rom_cell
Xd10_8 BL10 VSS VSS rom_cell
* column 11: stored 0s 9, dummies 8
Xd11_0 BL11 VSS VSS rom_cell
Xd11_1 BL11 VSS VSS rom_cell
Xd11_2 BL11 VSS VSS rom_cell
Xd11_3 BL11 VSS VSS rom_cell
Xd11_4 BL11 VSS VSS rom_cell
Xd11_5 BL11 VSS VSS rom_cell
Xd11_6 BL11 VSS VSS rom_cell
Xd11_7 BL11 VSS VSS rom_cell
* column 12: stored 0s 7, dummies 10
Xd12_0 BL12 VSS VSS rom_cell
Xd12_1 BL12 VSS VSS rom_cell
Xd12_2 BL12 VSS VSS rom_cell
Xd12_3 BL12 VSS VSS rom_cell
Xd12_4 BL12 VSS VSS rom_cell
Xd12_5 BL12 VSS VSS rom_cell
Xd12_6 BL12 VSS VSS rom_cell
Xd12_7 BL12 VSS VSS rom_cell
Xd12_8 BL12 VSS VSS rom_cell
Xd12_9 BL12 VSS VSS rom_cell
* column 13: stored 0s 10, dummies 7
Xd13_0 BL13 VSS VSS rom_cell
Xd13_1 BL13 VSS VSS rom_cell
Xd13_2 BL13 VSS VSS rom_cell
Xd13_3 BL13 VSS VSS rom_cell
Xd13_4 BL13 VSS VSS rom_cell
Xd13_5 BL13 VSS VSS rom_cell
Xd13_6 BL13 VSS VSS rom_cell
* column 14: stored 0s 9, dummies 8
Xd14_0 BL14 VSS VSS rom_cell
Xd14_1 BL14 VSS VSS rom_cell
Xd14_2 BL14 VSS VSS rom_cell
Xd14_3 BL14 VSS VSS rom_cell
Xd14_4 BL14 VSS VSS rom_cell
Xd14_5 BL14 VSS VSS rom_cell
Xd14_6 BL14 VSS VSS rom_cell
Xd14_7 BL14 VSS VSS rom_cell
* column 15: stored 0s 8, dummies 9
Xd15_0 BL15 VSS VSS rom_cell
Xd15_1 BL15 VSS VSS rom_cell
Xd15_2 BL15 VSS VSS rom_cell
Xd15_3 BL15 VSS VSS rom_cell
Xd15_4 BL15 VSS VSS rom_cell
Xd15_5 BL15 VSS VSS rom_cell
Xd15_6 BL15 VSS VSS rom_cell
Xd15_7 BL15 VSS VSS rom_cell
Xd15_8 BL15 VSS VSS rom_cell

* wire estimates
Cw_BL0 BL0 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL1 BL1 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL2 BL2 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL3 BL3 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL4 BL4 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL5 BL5 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL6 BL6 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL7 BL7 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL8 BL8 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL9 BL9 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL10 BL10 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL11 BL11 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL12 BL12 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL13 BL13 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL14 BL14 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_BL15 BL15 VSS 1.70f  $ wire estimate: 17.0 um of met1 at 0.1 fF/um
Cw_WL0 WL0 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL1 WL1 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL2 WL2 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL3 WL3 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL4 WL4 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL5 WL5 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL6 WL6 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL7 WL7 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL8 WL8 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL9 WL9 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL10 WL10 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL11 WL11 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL12 WL12 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL13 WL13 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL14 WL14 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WL15 WL15 VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
Cw_WLREF WLREF VSS 5.28f  $ wire estimate: 24.0 um of met1 at 0.1 fF/um + 24.0 um of poly at 0.12 fF/um
.ends rom_array

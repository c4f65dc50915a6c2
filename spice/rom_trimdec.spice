.subckt rom_trimdec C0 C1 C2 EN0 EN1 EN2 EN3 EN4 EN5 EN6 VDD VSS
* line enables by code: en0 7, en1 5-6, en2 2 and 4-5, en3 0-2 and 4, en4 0-3, en5 0-1, en6 0
xi0 C0 VSS VSS VDD VDD C0N sky130_fd_sc_hd__inv_1
xi1 C1 VSS VSS VDD VDD C1N sky130_fd_sc_hd__inv_1
xi2 C2 VSS VSS VDD VDD EN4 sky130_fd_sc_hd__inv_1
xe0 C2 C1 C0 VSS VSS VDD VDD EN0 sky130_fd_sc_hd__and3_1
xx10 C1 C0 VSS VSS VDD VDD X10 sky130_fd_sc_hd__xor2_1
xe1 C2 X10 VSS VSS VDD VDD EN1 sky130_fd_sc_hd__and2_1
xe2a C2 C1N VSS VSS VDD VDD E2A sky130_fd_sc_hd__and2_1
xe2b EN4 C1 C0N VSS VSS VDD VDD E2B sky130_fd_sc_hd__and3_1
xe2 E2A E2B VSS VSS VDD VDD EN2 sky130_fd_sc_hd__or2_1
xn10 C1 C0 VSS VSS VDD VDD N10 sky130_fd_sc_hd__nand2_1
xe3a EN4 N10 VSS VSS VDD VDD E3A sky130_fd_sc_hd__and2_1
xe3b C2 C1N C0N VSS VSS VDD VDD E3B sky130_fd_sc_hd__and3_1
xe3 E3A E3B VSS VSS VDD VDD EN3 sky130_fd_sc_hd__or2_1
xe5 C2 C1 VSS VSS VDD VDD EN5 sky130_fd_sc_hd__nor2_1
xe6 C2 C1 C0 VSS VSS VDD VDD EN6 sky130_fd_sc_hd__nor3_1
.ends rom_trimdec

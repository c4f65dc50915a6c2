* rom_trimdec: trim code to replica group selects (hand-written SPICE).
* The replica groups (rom_replica) have strengths, in quarter-cell units, A 16, B 16, C 8, D 4,
* E 2.09 (2-stack) and F 1.01 (4-stack), measured by discharging 20 fF from 1.8 V to 0.9 V at tt.
* Code c turns on the groups below; each step S(c)/S(c+1) lies near 1.5-1.6 (design review R2):
*   c  S(c)   A B C D E F
*   0  46.1   1 1 1 1 1 0
*   1  30.1   1 0 1 1 1 0
*   2  19.1   1 0 0 0 1 1
*   3  12.0   0 0 1 1 0 0
*   4   8.0   0 0 1 0 0 0
*   5   5.0   0 0 0 1 0 1
*   6   3.1   0 0 0 0 1 1
*   7   2.1   0 0 0 0 1 0
* The selects are static during a read (the TRIM latches are open only in precharge), so
* kit standard cells of the smallest size serve; no select switches in the read path.
.subckt rom_trimdec C0 C1 C2 GA GB GC GD GE GF VDD VSS
xi0 C0 VSS VSS VDD VDD C0N sky130_fd_sc_hd__inv_1
xi1 C1 VSS VSS VDD VDD C1N sky130_fd_sc_hd__inv_1
* A = !(C2 | C1.C0): codes 0,1,2
xa C1 C0 C2 VSS VSS VDD VDD GA sky130_fd_sc_hd__a21oi_1
* B = code 0
xb C2 C1 C0 VSS VSS VDD VDD GB sky130_fd_sc_hd__nor3_1
* shared terms
xt1 C1 C0N VSS VSS VDD VDD T_NC1_OR_C0 sky130_fd_sc_hd__nand2_1
xt2 C1 C0 VSS VSS VDD VDD T_NOR10 sky130_fd_sc_hd__nor2_1
xt3 C1 C0N VSS VSS VDD VDD T_NC1_C0 sky130_fd_sc_hd__nor2_1
xt4 C1 C0 VSS VSS VDD VDD T_NAND10 sky130_fd_sc_hd__nand2_1
xt5 C1N C0 VSS VSS VDD VDD T_C1_NC0 sky130_fd_sc_hd__nor2_1
xt6 C1 C0 VSS VSS VDD VDD T_XOR10 sky130_fd_sc_hd__xor2_1
* C: codes 0,1,3,4 = C2 ? !C1.!C0 : (!C1 | C0)
xc T_NC1_OR_C0 T_NOR10 C2 VSS VSS VDD VDD GC sky130_fd_sc_hd__mux2_1
* D: codes 0,1,3,5 = C2 ? !C1.C0 : (!C1 | C0)
xd T_NC1_OR_C0 T_NC1_C0 C2 VSS VSS VDD VDD GD sky130_fd_sc_hd__mux2_1
* E: codes 0,1,2,6,7 = C2 ? C1 : !(C1.C0)
xe T_NAND10 C1 C2 VSS VSS VDD VDD GE sky130_fd_sc_hd__mux2_1
* F: codes 2,5,6 = C2 ? C1^C0 : C1.!C0
xf T_C1_NC0 T_XOR10 C2 VSS VSS VDD VDD GF sky130_fd_sc_hd__mux2_1
.ends rom_trimdec

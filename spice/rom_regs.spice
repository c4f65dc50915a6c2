.subckt rom_regs CLK CEN_N A0 A1 A2 A3 A4 A5 REF TRIM0 TRIM1 TRIM2 PRE_N
+ AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 START REFL TRL0 TRL1 TRL2 VDD VSS
* address flops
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
.ends rom_regs

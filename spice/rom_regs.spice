.subckt rom_regs CLK CEN_N A0 A1 A2 A3 A4 A5 REF AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 START REFL VDD VSS
* address, enable and ref latches, open while CLK is low, so the row and column decode in precharge
xla0 A0 CLK VSS VSS VDD VDD AQ0 sky130_fd_sc_hd__dlxtn_1
xla1 A1 CLK VSS VSS VDD VDD AQ1 sky130_fd_sc_hd__dlxtn_1
xla2 A2 CLK VSS VSS VDD VDD AQ2 sky130_fd_sc_hd__dlxtn_1
xla3 A3 CLK VSS VSS VDD VDD AQ3 sky130_fd_sc_hd__dlxtn_1
xla4 A4 CLK VSS VSS VDD VDD AQ4 sky130_fd_sc_hd__dlxtn_1
xla5 A5 CLK VSS VSS VDD VDD AQ5 sky130_fd_sc_hd__dlxtn_1
xlen CEN_N CLK VSS VSS VDD VDD CENL sky130_fd_sc_hd__dlxtn_1
xlref REF CLK VSS VSS VDD VDD REFL sky130_fd_sc_hd__dlxtn_1

* start = clk and the latched enable
* CENL is held while CLK is high and moves only after CLK has fallen, so START cannot glitch.
* and2b_2: two stages from CLK into the timing block's start inverters and their drawn wire;
* and2b_4 was 11 ps faster at tt for 0.02 pJ more a read
xst CENL CLK VSS VSS VDD VDD START sky130_fd_sc_hd__and2b_2
.ends rom_regs

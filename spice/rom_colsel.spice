* rom_colsel: column select. MUX_N[s] = NOT(PRE + A1x.A0x), s = {A1,A0}:
*   precharge (PRE_N low): every MUX_N low, all four mux devices on (SL and BLs equalize);
*   read (PRE_N high): only MUX_N[s] low.
* A0, A1 come from kit flops clocked by the edge that raises PRE_N, so they change after
* PRE_N rises: until they do, the last read's column stays connected and the new one is cut
* off, and a code passing through a wrong value (01 -> 10 via 00 or 11) can pull a wrong
* MUX_N low for a moment. All of that is harmless while the wordline is low: every bitline
* is still at its precharge level and a connection only shares equal charge. So the decode
* is as shallow as it can be, one inverter and one AOI after the flops, and it must settle
* before the wordline rises. Measured (a one-off run: kit dfxtp flops, 01 -> 10, MUX_N into
* rom_colmux): every unselected MUX_N above 0.8 VDD 0.14 ns (tt) and 0.21 ns (ss_cold) after
* the address flop's output crosses 50%, 0.37 / 0.62 ns after the clock with that bench's
* light address load. The wordline rises >= 0.6 ns after the clock at tt and follows START,
* which goes through a copy of the address flop, the predecode and a row gate (two or more
* gate levels after the same kind of flop): it lags this decode at every corner as long as
* the row path keeps at least this depth. After settling, the static decode does not move in
* the read, so a wrong column never connects during the bitline discharge.
* Kit cells: sky130_fd_sc_hd inv_1, inv_2 and a21oi_2 (Y = !((A1 & A2) | B1)); a21oi_1 took
* 0.32 ns at ss_cold to cut the old column off (its hvt PMOS stack), a21oi_4 loads the
* address flops more for no gain in settling time.
* MUX_N lines: each drives four rom_mux gates (one per SA group, ~1 fF each) and 16 column
* pitches of wire.
.subckt rom_colsel A0 A1 PRE_N MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD VSS
* complements of the address bits and of PRE_N
XiA0 A0 VSS VSS VDD VDD A0_B sky130_fd_sc_hd__inv_1
XiA1 A1 VSS VSS VDD VDD A1_B sky130_fd_sc_hd__inv_1
XiPRE PRE_N VSS VSS VDD VDD PRE sky130_fd_sc_hd__inv_2
* MUX_N[s] = !(sel_s | PRE)
Xs0 A1_B A0_B PRE VSS VSS VDD VDD MUX_N0 sky130_fd_sc_hd__a21oi_2
Xs1 A1_B A0 PRE VSS VSS VDD VDD MUX_N1 sky130_fd_sc_hd__a21oi_2
Xs2 A1 A0_B PRE VSS VSS VDD VDD MUX_N2 sky130_fd_sc_hd__a21oi_2
Xs3 A1 A0 PRE VSS VSS VDD VDD MUX_N3 sky130_fd_sc_hd__a21oi_2
* wire estimates
Cw_PRE PRE VSS 0.5f  $ wire estimate: 5 um of met1 at 0.1 fF/um
Cw_MUX_N0 MUX_N0 VSS 2.4f  $ wire estimate: 24 um of met1 at 0.1 fF/um
Cw_MUX_N1 MUX_N1 VSS 2.4f  $ wire estimate: 24 um of met1 at 0.1 fF/um
Cw_MUX_N2 MUX_N2 VSS 2.4f  $ wire estimate: 24 um of met1 at 0.1 fF/um
Cw_MUX_N3 MUX_N3 VSS 2.4f  $ wire estimate: 24 um of met1 at 0.1 fF/um
.ends rom_colsel

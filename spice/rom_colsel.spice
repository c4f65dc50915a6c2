.subckt rom_colsel A0 A1 PRE_N MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD VSS
* complements of the address bits and of PRE_N
XiA0 A0 VSS VSS VDD VDD A0_B sky130_fd_sc_hd__inv_1
XiA1 A1 VSS VSS VDD VDD A1_B sky130_fd_sc_hd__inv_1
XiPRE PRE_N VSS VSS VDD VDD PRE sky130_fd_sc_hd__inv_2
* MUX_N[s] = !(sel_s | PRE)
* The address flops change after PRE_N rises and can pull a wrong MUX_N low for a moment, which
* is harmless while the wordline is low. Keep the decode this shallow, because it settles 0.37 ns
* (tt) to 0.62 ns (ss_cold) after the clock, only just ahead of the wordline, which follows START
* through a copy of the address flop and at least two more gate levels.
* a21oi_2, because a21oi_1 took 0.32 ns at ss_cold to cut the old column off and a21oi_4 loads
* the address flops for no gain.
Xs0 A1_B A0_B PRE VSS VSS VDD VDD MUX_N0 sky130_fd_sc_hd__a21oi_2
Xs1 A1_B A0 PRE VSS VSS VDD VDD MUX_N1 sky130_fd_sc_hd__a21oi_2
Xs2 A1 A0_B PRE VSS VSS VDD VDD MUX_N2 sky130_fd_sc_hd__a21oi_2
Xs3 A1 A0 PRE VSS VSS VDD VDD MUX_N3 sky130_fd_sc_hd__a21oi_2
* wire estimates, 16 column pitches a MUX_N line
Cw_PRE PRE VSS 0.5f  $ wire estimate: 5 um of met1 at 0.1 fF/um
Cw_MUX_N0 MUX_N0 VSS 2.4f  $ wire estimate: 24 um of met1 at 0.1 fF/um
Cw_MUX_N1 MUX_N1 VSS 2.4f  $ wire estimate: 24 um of met1 at 0.1 fF/um
Cw_MUX_N2 MUX_N2 VSS 2.4f  $ wire estimate: 24 um of met1 at 0.1 fF/um
Cw_MUX_N3 MUX_N3 VSS 2.4f  $ wire estimate: 24 um of met1 at 0.1 fF/um
.ends rom_colsel

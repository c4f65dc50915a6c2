* row decoder bench: data and reference rows in turn behind the macro's latches and timing path
.csparam c_vdd_p={vdd}
.option method=gear klu
Vdd VDD 0 {vdd}
Vss VSS 0 0

* clock: 100 MHz, 100 ps edges, 50 ohm source, kit clock buffers to the pin
VCK ck_s 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
RCK ck_s ck_r 50
xckb1 ck_r VSS VSS VDD VDD ck_b1 sky130_fd_sc_hd__clkbuf_4
xckb2 ck_b1 VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_4

* reads at 5 ns + n x 10 ns: rows 15, 0, ref, 5, ref, 15, 10, 0; inputs change on falling edges
Vs_a2 s_a2 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd}
+ 60n {vdd} 60.1n 0)
Vs_a3 s_a3 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
Vs_a4 s_a4 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd}
+ 60n {vdd} 60.1n 0)
Vs_a5 s_a5 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
Vs_rf s_rf 0 PWL(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
Rs_a2 s_a2 r_a2 50
Rs_a3 s_a3 r_a3 50
Rs_a4 s_a4 r_a4 50
Rs_a5 s_a5 r_a5 50
Rs_rf s_rf r_rf 50
xb_a2 r_a2 VSS VSS VDD VDD A2 sky130_fd_sc_hd__buf_2
xb_a3 r_a3 VSS VSS VDD VDD A3 sky130_fd_sc_hd__buf_2
xb_a4 r_a4 VSS VSS VDD VDD A4 sky130_fd_sc_hd__buf_2
xb_a5 r_a5 VSS VSS VDD VDD A5 sky130_fd_sc_hd__buf_2
xb_rf r_rf VSS VSS VDD VDD REF sky130_fd_sc_hd__buf_2

* the macro's latches, timing path at trim code 3, rows and array
Vlo LO 0 0
xreg CLK LO LO LO A2 A3 A4 A5 REF AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 START REFL VDD VSS rom_regs
xtdec VDD VDD LO EN0 EN1 EN2 EN3 EN4 EN5 EN6 VDD VSS rom_trimdec
xtim START EN0 EN1 EN2 EN3 EN4 EN5 EN6 PRE_N TRIP WDC SAE RBL VDD VSS rom_timing
xpd AQ2 AQ3 AQ4 AQ5 REFL START WDC TRIP PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF VDD VSS rom_predec
xrd PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VDD VSS rom_rowdec

* loads: the array's gates with its bitlines held at the supply, the column select on the
* address, the precharge, dummy-line and kick-cancel gates on PRE_N and PRE, the four SAs on SAE
xarr VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VSS rom_array
xcs AQ0 AQ1 MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD VSS rom_colsel
xpc VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD PRE_N PRE VDD VSS rom_precharge
xrl0 RL0 PRE_N PRE VREF VDD VSS rom_refline
xrl1 RL1 PRE_N PRE VREF VDD VSS rom_refline
xrl2 RL2 PRE_N PRE VREF VDD VSS rom_refline
xrl3 RL3 PRE_N PRE VREF VDD VSS rom_refline
Vref VREF 0 {0.9*vdd}
xsa0 VDD VREF SAE DOUT0 VDD VSS rom_sa
xsa1 VDD VREF SAE DOUT1 VDD VSS rom_sa
xsa2 VDD VREF SAE DOUT2 VDD VSS rom_sa
xsa3 VDD VREF SAE DOUT3 VDD VSS rom_sa

.include $ROOT/spice/rom_regs.spice
.include $ROOT/spice/rom_trimdec.spice
.include $ROOT/spice/rom_predec.spice
.include $ROOT/spice/rom_rowdec.spice
.include $ROOT/spice/rom_array.spice
.include $ROOT/spice/rom_colsel.spice
.include $ROOT/spice/rom_precharge.spice
.include $ROOT/spice/rom_refline.spice

.include $ROOT/benches/rowdec_measure.ctl
.end

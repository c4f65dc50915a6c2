* ladder bench: the reference word 0 read once at each trim code, twice round the ladder
.param tclk=10n
.csparam c_vdd_p={vdd}
.option method=gear klu
VDDM VDDM 0 PWL(0 0 20n {vdd})
VDDL VDDL 0 PWL(0 0 20n {vdd})
* clock rises at 5 ns + n x 10 ns, inputs change on falling edges
VCK ck_s 0 PULSE(0 {vdd} 5n 100p 100p {tclk/2-100p} {tclk})
RCK ck_s ck_r 50
xckb1 ck_r 0 0 VDDL VDDL ck_b1 sky130_fd_sc_hd__clkbuf_4
xckb2 ck_b1 0 0 VDDL VDDL CLKM sky130_fd_sc_hd__clkbuf_4
* read n >= 4 uses code (n - 4) mod 8
VT0 t0_s 0 PULSE(0 {vdd} 50n 100p 100p 9.9n 20n)
VT1 t1_s 0 PULSE(0 {vdd} 60n 100p 100p 19.9n 40n)
VT2 t2_s 0 PULSE(0 {vdd} 80n 100p 100p 39.9n 80n)
RT0 t0_s t0_r 50
RT1 t1_s t1_r 50
RT2 t2_s t2_r 50
xbt0 t0_r 0 0 VDDL VDDL TRIMM0 sky130_fd_sc_hd__buf_2
xbt1 t1_r 0 0 VDDL VDDL TRIMM1 sky130_fd_sc_hd__buf_2
xbt2 t2_r 0 0 VDDL VDDL TRIMM2 sky130_fd_sc_hd__buf_2
* ref = 1, a = 0, cen_n = 0 through kit buffers
xbr VDDL 0 0 VDDL VDDL REFM sky130_fd_sc_hd__buf_2
xba 0 0 0 VDDL VDDL A0M sky130_fd_sc_hd__buf_2
xrom CLKM A0M A0M A0M A0M A0M A0M A0M REFM TRIMM0 TRIMM1 TRIMM2 DOUT0 DOUT1 DOUT2 DOUT3 VDDM 0 rom_macro
xdl0 CLKM DOUT0 0 0 VDDL VDDL fq0 sky130_fd_sc_hd__dfxtp_1
xdl1 CLKM DOUT1 0 0 VDDL VDDL fq1 sky130_fd_sc_hd__dfxtp_1
xdl2 CLKM DOUT2 0 0 VDDL VDDL fq2 sky130_fd_sc_hd__dfxtp_1
xdl3 CLKM DOUT3 0 0 VDDL VDDL fq3 sky130_fd_sc_hd__dfxtp_1
CL0 DOUT0 0 5f
CL1 DOUT1 0 5f
CL2 DOUT2 0 5f
CL3 DOUT3 0 5f

.include $ROOT/spice/rom_macro.spice
.include $ROOT/spice/rom_regs.spice
.include $ROOT/spice/rom_trimdec.spice
.include $ROOT/spice/rom_predec.spice
.include $ROOT/spice/rom_rowdec.spice
.include $ROOT/spice/rom_array.spice
.include $ROOT/spice/rom_colsel.spice
.include $ROOT/spice/rom_colmux.spice
.include $ROOT/spice/rom_precharge.spice
.include $ROOT/spice/rom_vref.spice
.include $ROOT/spice/rom_refline.spice

.include $ROOT/benches/ladder_measure.ctl
.end

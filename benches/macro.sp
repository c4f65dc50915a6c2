* macro bench: supply ramp, start-up search, then 64 words at 100 MHz with two disabled cycles
.param tclk=10n tramp=60n tstop=2.5u settled=0 tmax=1n
.csparam c_vdd_p={vdd}
.csparam c_tclk={tclk}
.csparam c_tstop_p={tstop}
.csparam c_tmax={tmax}
* trap: gear's figures within 6 ps and 3 mV on a quarter fewer time points; every edge still
* shrinks the step, so a 1 ns bound only lets steps grow in the quiet part of a cycle
.option method=trap klu

* settled = 1 starts from a settled supply instead of the ramp from 0 V
VDDM vddm_s 0 PWL(0 {settled*vdd} {tramp} {vdd})
RDDM vddm_s VDDM 0.2
VDDL VDDL 0 PWL(0 {settled*vdd} {tramp} {vdd})

* clock: 100 MHz, 100 ps edges, 50 ohm source, kit clock buffers to the pins
VCK ck_s 0 PULSE(0 {vdd} 5n 100p 100p {tclk/2-100p} {tclk})
RCK ck_s ck_r 50
xckb1 ck_r 0 0 VDDL VDDL ck_b1 sky130_fd_sc_hd__clkbuf_4
xckb2 ck_b1 0 0 VDDL VDDL CLKM sky130_fd_sc_hd__clkbuf_4
xckb3 ck_b1 0 0 VDDL VDDL CLKL sky130_fd_sc_hd__clkbuf_2

* the logic: the bench driver (tester and user) and rom_trim, through d_cosim
* (vector bit order: mk/logic.mk; each instance has its own irreversible= value)
aclk [CLKL] [clk] adc_clk
.model adc_clk adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
adrv [clk ready]
+ [rst_n cen_n addr5 addr4 addr3 addr2 addr1 addr0 trim_force
+  trim_in2 trim_in1 trim_in0 train_done] drv_model
.model drv_model d_cosim simulation="$ROOT/build/cosim/macro_drv_cosim.so" delay=10p irreversible=1
atrim [clk rst_n cen_n trim_force addr5 addr4 addr3 addr2 addr1 addr0
+  trim_in2 trim_in1 trim_in0 dq3 dq2 dq1 dq0]
+ [a5 a4 a3 a2 a1 a0 cen_n_m ref trim2 trim1 trim0
+  ready trim_code2 trim_code1 trim_code0 trim_fail] trim_model
.model trim_model d_cosim simulation="$ROOT/build/cosim/rom_trim_cosim.so" delay=10p irreversible=2
* DOUT back into the logic
adq [DOUT3 DOUT2 DOUT1 DOUT0] [dq3 dq2 dq1 dq0] adc_dq
.model adc_dq adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
* the logic's outputs to the macro: bridge, then a kit buffer as the output stage
abm [a5 a4 a3 a2 a1 a0 cen_n_m ref trim2 trim1 trim0]
+   [ab5 ab4 ab3 ab2 ab1 ab0 cenb refb tb2 tb1 tb0] dac_l
.model dac_l dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
xba0 ab0 0 0 VDDL VDDL AM0 sky130_fd_sc_hd__buf_2
xba1 ab1 0 0 VDDL VDDL AM1 sky130_fd_sc_hd__buf_2
xba2 ab2 0 0 VDDL VDDL AM2 sky130_fd_sc_hd__buf_2
xba3 ab3 0 0 VDDL VDDL AM3 sky130_fd_sc_hd__buf_2
xba4 ab4 0 0 VDDL VDDL AM4 sky130_fd_sc_hd__buf_2
xba5 ab5 0 0 VDDL VDDL AM5 sky130_fd_sc_hd__buf_2
xbcen cenb 0 0 VDDL VDDL CEN_NM sky130_fd_sc_hd__buf_2
xbref refb 0 0 VDDL VDDL REFM sky130_fd_sc_hd__buf_2
xbt0 tb0 0 0 VDDL VDDL TRIMM0 sky130_fd_sc_hd__buf_2
xbt1 tb1 0 0 VDDL VDDL TRIMM1 sky130_fd_sc_hd__buf_2
xbt2 tb2 0 0 VDDL VDDL TRIMM2 sky130_fd_sc_hd__buf_2
* search state, for the measurements only
abs [ready trim_code2 trim_code1 trim_code0 trim_fail train_done]
+   [ready_a tc2_a tc1_a tc0_a tfail_a done_a] dac_l

* the macro
xrom CLKM CEN_NM AM0 AM1 AM2 AM3 AM4 AM5 REFM TRIMM0 TRIMM1 TRIMM2 DOUT0 DOUT1 DOUT2 DOUT3 VDDM 0 rom_macro
* DOUT loads: a kit flop's D pin and 5 fF each
xdl0 CLKL DOUT0 0 0 VDDL VDDL fq0 sky130_fd_sc_hd__dfxtp_1
xdl1 CLKL DOUT1 0 0 VDDL VDDL fq1 sky130_fd_sc_hd__dfxtp_1
xdl2 CLKL DOUT2 0 0 VDDL VDDL fq2 sky130_fd_sc_hd__dfxtp_1
xdl3 CLKL DOUT3 0 0 VDDL VDDL fq3 sky130_fd_sc_hd__dfxtp_1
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

.include $ROOT/benches/macro_measure.ctl
.end

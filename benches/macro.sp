* wander-rom macro bench: the whole macro on transistors, the start-up search through d_cosim,
* then all 64 words at 100 MHz with two disabled cycles (tests/cases/test_code.txt).
*
* Supplies: VDDM feeds the macro alone (its energy is measured); VDDL feeds the logic's kit
* buffers, the clock buffers and the DOUT loads. Both ramp from 0 V (power-up precedes every
* read; design review R9). Clock and the logic's outputs reach the macro through kit buffers
* from real edges behind a source impedance; each bridge has 20 ps delays.
* The figures are computed by benches/macro_post.tcl from the per-cycle samples that the
* .control block writes to cycles.txt.
.param tclk=10n tramp=60n tstop=2.5u
.csparam c_vdd_p={vdd}
.csparam c_tclk={tclk}
.csparam c_tstop_p={tstop}
.option method=gear klu

VDDM vddm_s 0 PWL(0 0 {tramp} {vdd})
RDDM vddm_s VDDM 0.2
VDDL VDDL 0 PWL(0 0 {tramp} {vdd})

* ---- clock: 100 MHz, 100 ps edges, 50 ohm source, kit clock buffers to the pins ----
VCK ck_s 0 PULSE(0 {vdd} 5n 100p 100p {tclk/2-100p} {tclk})
RCK ck_s ck_r 50
xckb1 ck_r 0 0 VDDL VDDL ck_b1 sky130_fd_sc_hd__clkbuf_4
xckb2 ck_b1 0 0 VDDL VDDL CLKM sky130_fd_sc_hd__clkbuf_4
xckb3 ck_b1 0 0 VDDL VDDL CLKL sky130_fd_sc_hd__clkbuf_2

* ---- the logic: the bench driver (tester and user) and rom_trim, through d_cosim ----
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

* ---- the macro ----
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
.include $ROOT/spice/rom_timing.spice
.include $ROOT/spice/rom_trimdec.spice
.include $ROOT/spice/rom_predec.spice
.include $ROOT/spice/rom_rowdec.spice
.include $ROOT/spice/rom_array.spice
.include $ROOT/spice/rom_colsel.spice
.include $ROOT/spice/rom_colmux.spice
.include $ROOT/spice/rom_precharge.spice
.include $ROOT/spice/rom_vref.spice
.include $ROOT/spice/rom_refline.spice

.control
set num_threads=1
save v(CLKM) v(CEN_NM) v(AM0) v(AM1) v(AM2) v(AM3) v(AM4) v(AM5) v(REFM)
+ v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(xrom.SAE) v(xrom.xtim.WLEN)
+ v(xrom.SL0) v(xrom.SL1) v(xrom.SL2) v(xrom.SL3) v(xrom.RL0) v(xrom.RL1) v(xrom.RL2) v(xrom.RL3)
+ v(VDDM) i(VDDM) v(ready_a) v(tfail_a) v(tc0_a) v(tc1_a) v(tc2_a) v(done_a)
* run until the driver's train is done, then two more cycles (the last read's DOUT is sampled
* before the next rising edge); tstop only bounds a search that never ends
stop when v(done_a) gt 0.8
tran 5p $&c_tstop_p 0 50p
let tl = length(time)
let tstp = time[tl-1] + 20n
delete all
stop when time gt $&tstp
resume
let vh = c_vdd_p/2
let tper = c_tclk
* a clock edge at the macro pin once the supply is up; the source is periodic, so every edge
* follows from it
meas tran tck0 when v(CLKM)=$&vh rise=1 td=200n
* the search must end: ready rises
meas tran rdymax max v(ready_a)
if rdymax lt vh
  echo search_done = 0
  quit 1
end
meas tran trdy when v(ready_a)=$&vh rise=1
* trim result, read at the end of the run
let tl = length(time)
let tend = time[tl-1] - 1n
meas tran tc0v find v(tc0_a) at=$&tend
meas tran tc1v find v(tc1_a) at=$&tend
meas tran tc2v find v(tc2_a) at=$&tend
meas tran tfv find v(tfail_a) at=$&tend
* cycles from the first rising edge after ready to the last whole cycle
let n0 = ceil((trdy - tck0)/tper)
let nlast = floor((tend - tck0)/tper) - 1
let ncyc = nlast - n0 + 1
* per-cycle samples go to a plot of their own, written out at the end
set tplot = $curplot
set nc = "$&ncyc"
setplot new
set cplot = $curplot
let c_t = vector($nc)
let c_a = vector($nc)
let c_cen = vector($nc)
let c_ref = vector($nc)
let c_q0 = vector($nc)
let c_q1 = vector($nc)
let c_q2 = vector($nc)
let c_q3 = vector($nc)
let c_mv = vector($nc)
let c_tq = vector($nc)
let c_tsae = vector($nc)
let c_twl = vector($nc)
let c_sl0 = vector($nc)
let c_sl1 = vector($nc)
let c_sl2 = vector($nc)
let c_sl3 = vector($nc)
let c_rl0 = vector($nc)
let c_rl1 = vector($nc)
let c_rl2 = vector($nc)
let c_rl3 = vector($nc)
let c_vdd = vector($nc)
let c_e = vector($nc)
setplot $tplot
let k = 0
while k lt ncyc
  let t0 = tck0 + (n0 + k)*tper
  let t1 = t0 + tper
  let ts = t0 + 50p
  let {$cplot}.c_t[k] = t0
  * address, enable and REF at the macro pins as the flops take them
  meas tran va0 find v(AM0) at=$&t0
  meas tran va1 find v(AM1) at=$&t0
  meas tran va2 find v(AM2) at=$&t0
  meas tran va3 find v(AM3) at=$&t0
  meas tran va4 find v(AM4) at=$&t0
  meas tran va5 find v(AM5) at=$&t0
  let {$cplot}.c_a[k] = (va0 gt vh) + 2*(va1 gt vh) + 4*(va2 gt vh) + 8*(va3 gt vh) + 16*(va4 gt vh) + 32*(va5 gt vh)
  meas tran vcen find v(CEN_NM) at=$&t0
  let {$cplot}.c_cen[k] = vcen gt vh
  meas tran vref find v(REFM) at=$&t0
  let {$cplot}.c_ref[k] = vref gt vh
  * DOUT just before the next rising edge
  let tq = t1 - 50p
  meas tran q0 find v(DOUT0) at=$&tq
  meas tran q1 find v(DOUT1) at=$&tq
  meas tran q2 find v(DOUT2) at=$&tq
  meas tran q3 find v(DOUT3) at=$&tq
  let {$cplot}.c_q0[k] = q0 gt vh
  let {$cplot}.c_q1[k] = q1 gt vh
  let {$cplot}.c_q2[k] = q2 gt vh
  let {$cplot}.c_q3[k] = q3 gt vh
  * did any DOUT move in this cycle (largest excursion of the four), and when did the last
  * toggling bit cross VDD/2
  let mv = 0
  let tlast = 0
  meas tran x0a max v(DOUT0) from=$&t0 to=$&t1
  meas tran x0b min v(DOUT0) from=$&t0 to=$&t1
  if x0a gt vh
    if x0b lt vh
      meas tran tx when v(DOUT0)=$&vh cross=1 from=$&t0 to=$&t1
      let tlast = tx
    end
  end
  let mv = x0a - x0b
  meas tran x1a max v(DOUT1) from=$&t0 to=$&t1
  meas tran x1b min v(DOUT1) from=$&t0 to=$&t1
  if x1a gt vh
    if x1b lt vh
      meas tran tx when v(DOUT1)=$&vh cross=1 from=$&t0 to=$&t1
      if tx gt tlast
        let tlast = tx
      end
    end
  end
  if x1a - x1b gt mv
    let mv = x1a - x1b
  end
  meas tran x2a max v(DOUT2) from=$&t0 to=$&t1
  meas tran x2b min v(DOUT2) from=$&t0 to=$&t1
  if x2a gt vh
    if x2b lt vh
      meas tran tx when v(DOUT2)=$&vh cross=1 from=$&t0 to=$&t1
      if tx gt tlast
        let tlast = tx
      end
    end
  end
  if x2a - x2b gt mv
    let mv = x2a - x2b
  end
  meas tran x3a max v(DOUT3) from=$&t0 to=$&t1
  meas tran x3b min v(DOUT3) from=$&t0 to=$&t1
  if x3a gt vh
    if x3b lt vh
      meas tran tx when v(DOUT3)=$&vh cross=1 from=$&t0 to=$&t1
      if tx gt tlast
        let tlast = tx
      end
    end
  end
  if x3a - x3b gt mv
    let mv = x3a - x3b
  end
  let {$cplot}.c_mv[k] = mv
  if tlast gt 0
    let {$cplot}.c_tq[k] = tlast - t0
  else
    let {$cplot}.c_tq[k] = -1
  end
  * sense enable and wordline enable rising edges in this cycle (-1: none)
  let {$cplot}.c_tsae[k] = -1
  let {$cplot}.c_twl[k] = -1
  meas tran sx max v(xrom.SAE) from=$&t0 to=$&t1
  meas tran sx0 find v(xrom.SAE) at=$&t0
  let sxr = (sx gt vh) * (sx0 lt vh)
  if sxr gt 0
    meas tran tsae when v(xrom.SAE)=$&vh rise=1 from=$&t0 to=$&t1
    let {$cplot}.c_tsae[k] = tsae - t0
    let tsm = tsae
  else
    let tsm = t0 + 3n
  end
  meas tran wx max v(xrom.xtim.WLEN) from=$&t0 to=$&t1
  meas tran wx0 find v(xrom.xtim.WLEN) at=$&t0
  let wxr = (wx gt vh) * (wx0 lt vh)
  if wxr gt 0
    meas tran twl when v(xrom.xtim.WLEN)=$&vh rise=1 from=$&t0 to=$&t1
    let {$cplot}.c_twl[k] = twl - t0
  end
  * selected lines, reference lines and supply at sense enable
  meas tran s0 find v(xrom.SL0) at=$&tsm
  meas tran s1 find v(xrom.SL1) at=$&tsm
  meas tran s2 find v(xrom.SL2) at=$&tsm
  meas tran s3 find v(xrom.SL3) at=$&tsm
  meas tran r0 find v(xrom.RL0) at=$&tsm
  meas tran r1 find v(xrom.RL1) at=$&tsm
  meas tran r2 find v(xrom.RL2) at=$&tsm
  meas tran r3 find v(xrom.RL3) at=$&tsm
  meas tran vd find v(VDDM) at=$&tsm
  let {$cplot}.c_sl0[k] = s0
  let {$cplot}.c_sl1[k] = s1
  let {$cplot}.c_sl2[k] = s2
  let {$cplot}.c_sl3[k] = s3
  let {$cplot}.c_rl0[k] = r0
  let {$cplot}.c_rl1[k] = r1
  let {$cplot}.c_rl2[k] = r2
  let {$cplot}.c_rl3[k] = r3
  let {$cplot}.c_vdd[k] = vd
  * energy drawn from the macro supply in this cycle
  meas tran ec integ i(VDDM) from=$&t0 to=$&t1
  let {$cplot}.c_e[k] = -ec*vd
  let k = k + 1
end
setplot $cplot
set wr_singlescale
set wr_vecnames
wrdata cycles.txt c_t c_a c_cen c_ref c_q0 c_q1 c_q2 c_q3 c_mv c_tq c_tsae c_twl c_sl0 c_sl1 c_sl2 c_sl3 c_rl0 c_rl1 c_rl2 c_rl3 c_vdd c_e
setplot $tplot
let tcode = (tc0v gt vh) + 2*(tc1v gt vh) + 4*(tc2v gt vh)
let tfail = tfv gt vh
echo trim_code = $&tcode
echo trim_fail = $&tfail
.endc
.end

* an included block that opens with .control loses the deck's .csparam vectors in ngspice
.control
set num_threads=1
save v(CLKM) v(CEN_NM) v(AM0) v(AM1) v(AM2) v(AM3) v(AM4) v(AM5) v(REFM)
+ v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(xrom.SAE) v(xrom.xtim.RWE0)
+ v(xrom.SL0) v(xrom.SL1) v(xrom.SL2) v(xrom.SL3) v(xrom.RL0) v(xrom.RL1) v(xrom.RL2) v(xrom.RL3)
+ v(VDDM) i(VDDM) v(ready_a) v(tfail_a) v(tc0_a) v(tc1_a) v(tc2_a) v(done_a)
* run until the driver's train is done, then two more cycles (the last read's DOUT is sampled
* before the next rising edge); tstop only bounds a search that never ends
stop when v(done_a) gt 0.8
tran 5p $&c_tstop_p 0 $&c_tmax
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
  meas tran wx max v(xrom.xtim.RWE0) from=$&t0 to=$&t1
  meas tran wx0 find v(xrom.xtim.RWE0) at=$&t0
  let wxr = (wx gt vh) * (wx0 lt vh)
  if wxr gt 0
    meas tran twl when v(xrom.xtim.RWE0)=$&vh rise=1 from=$&t0 to=$&t1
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


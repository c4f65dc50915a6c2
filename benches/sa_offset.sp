sa_offset: rom_sa input-referred offset on its real lines, SAE at 100 MHz
.include $ROOT/spice/rom_vref.spice
.include $ROOT/spice/rom_refline.spice
.include $ROOT/spice/rom_colsel.spice
.include $ROOT/benches/sa_load.spice

.param delta = 0
.options reltol=1e-4
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vdds VDDS 0 {vdd + delta/0.9}

* clock: 100 MHz, high 1-6 ns and 11-16 ns, 50 ps edges, through kit buffers
Vclk CLKS 0 PWL(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)
Xbclk CLKS VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
* PRE_N = CLK in an enabled cycle (buf_4: it drives 28 precharge gates and PRE's inverter in the macro)
Xbpre CLK VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_4
* PRE for the kick cancel, as rom_precharge makes it
XiPRE PRE_N VSS VSS VDD VDD PRE sky130_fd_sc_hd__inv_1
* column select, column 0 of the group selected
Xcs VSS VSS MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD VSS rom_colsel
* SAE: 1.5 ns into each read, falls with the clock, through a kit buffer
Vsae SAES 0 PWL(0 0 2.5n 0 2.55n {vdd} 6n {vdd} 6.05n 0 12.5n 0 12.55n {vdd} 16n {vdd} 16.05n 0)
Xbsae SAES VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4

* RL: dummy line, sampled from VREF
Xvref VREF VDD VSS rom_vref
Xrl RL PRE_N PRE VREF VDD VSS rom_refline
* SL: bitline load, precharged from VPRE = VREF + delta, so SL - RL at SAE steps with delta
Xvrs VPRE VDDS VSS rom_vref
Xld SL MUX_N0 MUX_N1 MUX_N2 MUX_N3 PRE_N PRE VPRE VDD VSS sa_load

* the sense amplifier and its load
Xsa SL RL SAE DOUT VDD VSS rom_sa
Xff CLK DOUT VSS VSS VDD VDD Q sky130_fd_sc_hd__dfxtp_1
Cw_DOUT DOUT VSS 5f  $ wire estimate: DOUT to the flop, the specification's 5 fF

.control
set num_threads=1
save v(sl) v(rl) v(sae) v(dout) v(vdd)
let fails = 0
let lo = -0.06
let hi = 0.06
let vlo = 0
let vhi = 0
let nstep = 0
* trials: the two ends of the range, then 9 halvings
* SAE's second rise past 10% of VDD must be in the run; SL - RL is read 20 ps before it and the
* decision 3.2 ns after it, just before SAE falls; the low end must read 0 and the high end 1
* a level between logic levels 3.2 ns after SAE is a latch still metastable: that input is the
* flip itself inside the bracket of trials that read 0 and 1; within 2 mV outside it (SL - RL
* read before SAE scatters by up to 0.5 mV on the extracted cell) the bracket's middle is taken
* comments stay outside the loop, where they broke $& substitution
while nstep < 11
  if nstep = 0
    let d = lo
  end
  if nstep = 1
    let d = hi
  end
  if nstep > 1
    let d = (lo + hi)/2
  end
  alterparam delta = $&d
  reset
  tran 200p 15.9n
  let vddm = v(vdd)[0]
  let th = 0.1*vddm
  let n11 = mean(time le 11e-9)*length(time)
  let nlow = mean((time gt 11e-9) & (v(sae) lt th))*length(time)
  let ic = n11 + nlow
  if ic ge length(time)
    let fails = fails + 1
    break
  end
  if v(sae)[ic] lt th
    let fails = fails + 1
    break
  end
  if v(sae)[ic - 1] ge th
    let fails = fails + 1
    break
  end
  let tc = time[ic - 1] + (th - v(sae)[ic - 1])*(time[ic] - time[ic - 1])/(v(sae)[ic] - v(sae)[ic - 1])
  let tm = tc - 20e-12
  let vdiff = v(sl) - v(rl)
  let vd = 99
  meas tran vd find vdiff at=$&tm
  if vd gt 1
    let fails = fails + 1
    break
  end
  let tread = time[ic] + 3.2e-9
  let iq = mean(time lt tread)*length(time)
  if iq ge length(time)
    let fails = fails + 1
    break
  end
  let vq = v(dout)[iq]
  let bit = -1
  if vq gt 0.8*vddm
    let bit = 1
  end
  if vq lt 0.2*vddm
    let bit = 0
  end
  if bit lt 0
    if nstep < 2
      let fails = fails + 1
      break
    end
    if vd lt vlo - 2e-3
      let fails = fails + 1
      break
    end
    if vd gt vhi + 2e-3
      let fails = fails + 1
      break
    end
    if vd gt vlo
      if vd lt vhi
        let vlo = vd
        let vhi = vd
      end
    end
    break
  end
  if nstep = 0
    if bit = 1
      let fails = fails + 1
      break
    end
    let vlo = vd
  end
  if nstep = 1
    if bit = 0
      let fails = fails + 1
      break
    end
    let vhi = vd
  end
  if nstep > 1
    if bit = 1
      let hi = d
      let vhi = vd
    else
      let lo = d
      let vlo = vd
    end
  end
  let nstep = nstep + 1
end
if fails = 0
  let offset = 1000*(vlo + vhi)/2
  echo offset_mv = $&offset
else
  echo sa_offset: search failed at trial $&nstep, no offset printed
end
.endc
.end

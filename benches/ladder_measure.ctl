* a cycle without its events stops the block, since a failed measure keeps an old value
* the trip is the latch output rising through half supply less the detector copy's delay: at the
* fast corners the detector trips before rbl reaches half supply and the restore lifts rbl again
* window budgets hold on the landing codes 2 to 5; each code's first line is in rom_trimdec
.control
set num_threads=1
save v(CLKM) v(VDDM) v(xrom.SAE) v(xrom.TRIP) v(xrom.SL0) v(xrom.SL2) v(xrom.WLREF) v(xrom.RBL)
+ v(xrom.xtim.STARTB) v(xrom.xtim.DC) v(xrom.xtim.RL0) v(xrom.xtim.RL1) v(xrom.xtim.RL2) v(xrom.xtim.RL3) v(xrom.xtim.RL4)
+ v(xrom.BL0) v(xrom.BL2) v(xrom.BL5) v(xrom.BL7) v(xrom.BL8) v(xrom.BL10) v(xrom.BL13) v(xrom.BL15)
+ v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3)
save v(xrom.VREF) v(xrom.PRE_N) v(xrom.RL0) v(xrom.RL2)
tran 5p 206n 0 50p
let vh = c_vdd_p/2
let v10 = c_vdd_p/10
let sw = vector(8)
let aftmin = 1e6
let aftmax = -1e6
let repmin = 1e6
let resmin = 1e6
let resmax = -1e6
let t2fmax = -1e6
let slopemax = 0
let blmin = 1e6
let rblmin = 1e6
let n = 12
while n lt 20
  let c = n - 12
  let t0 = 5n + n*10n
  let t1 = t0 + 10n
  meas tran sxm max v(xrom.SAE) from=$&t0 to=$&t1
  meas tran wxm max v(xrom.WLREF) from=$&t0 to=$&t1
  meas tran dxm max v(xrom.TRIP) from=$&t0 to=$&t1
  let okc = (sxm gt vh) * (wxm gt vh) * (dxm gt vh)
  if okc lt 1
    echo ladder_incomplete: cycle $&n has no SAE, wordline or trip
    quit 1
  end
  meas tran tsae when v(xrom.SAE)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran twl when v(xrom.WLREF)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran twlf when v(xrom.WLREF)=$&vh fall=1 from=$&twl to=$&t1
  meas tran twl10 when v(xrom.WLREF)=$&v10 fall=1 from=$&twl to=$&t1
  meas tran tdn when v(xrom.TRIP)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran tsb when v(xrom.xtim.STARTB)=$&vh fall=1 from=$&t0 to=$&t1
  meas tran tdc when v(xrom.xtim.DC)=$&vh rise=1 from=$&t0 to=$&t1
  let trbl = tdn - (tdc - tsb)
  if c lt 3
    meas tran trwl when v(xrom.xtim.RL3)=$&vh rise=1 from=$&t0 to=$&t1
  end
  if c eq 3
    meas tran trwl when v(xrom.xtim.RL4)=$&vh rise=1 from=$&t0 to=$&t1
  end
  if c eq 4
    meas tran trwl when v(xrom.xtim.RL2)=$&vh rise=1 from=$&t0 to=$&t1
  end
  if c eq 5
    meas tran trwl when v(xrom.xtim.RL1)=$&vh rise=1 from=$&t0 to=$&t1
  end
  if c eq 6
    meas tran trwl when v(xrom.xtim.RL1)=$&vh rise=1 from=$&t0 to=$&t1
  end
  if c eq 7
    meas tran trwl when v(xrom.xtim.RL0)=$&vh rise=1 from=$&t0 to=$&t1
  end
  meas tran vd find v(VDDM) at=$&tsae
  meas tran s0 find v(xrom.SL0) at=$&tsae
  meas tran s2 find v(xrom.SL2) at=$&tsae
  let swc = 1000*(vd - (s0 + s2)/2)
  let sw[c] = swc
  let dwin = 1e12*(twlf - twl)
  let trep = 1e12*(trbl - trwl)
  let resf = (dwin - trep)/trep
  let t2f = 1e12*(twlf - trbl)
  let aft = 1e12*(tsae - twl10)
  let skew = 1e12*(twl - trwl)
  let slope = swc/dwin
  echo swing_mv_c$&c = $&swc
  echo data_window_ps_c$&c = $&dwin
  echo replica_window_ps_c$&c = $&trep
  echo residual_c$&c = $&resf
  echo trip_to_fall_ps_c$&c = $&t2f
  echo sae_after_wl_off_ps_c$&c = $&aft
  echo start_skew_ps_c$&c = $&skew
  if aft lt aftmin
    let aftmin = aft
  end
  if aft gt aftmax
    let aftmax = aft
  end
  if slope gt slopemax
    let slopemax = slope
  end
  if c gt 1
    if c lt 6
      if trep lt repmin
        let repmin = trep
      end
      if resf lt resmin
        let resmin = resf
      end
      if resf gt resmax
        let resmax = resf
      end
      if t2f gt t2fmax
        let t2fmax = t2f
      end
    end
  end
  meas tran rbm min v(xrom.RBL) from=$&t0 to=$&t1
  if rbm lt rblmin
    let rblmin = rbm
  end
  foreach b 0 2 5 7 8 10 13 15
    meas tran blm min v(xrom.BL$b) from=$&t0 to=$&t1
    if blm lt blmin
      let blmin = blm
    end
  end
  let n = n + 1
end
let c = 0
let kmin = 10
let kmax = 0
while c lt 7
  let k = sw[c+1]/sw[c]
  echo k_c$&c = $&k
  if c gt 1
    if c lt 6
      if k lt kmin
        let kmin = k
      end
      if k gt kmax
        let kmax = k
      end
    end
  end
  let c = c + 1
end
let blmv = 1000*blmin
let rblmv = 1000*rblmin
echo k_landing_min = $&kmin
echo k_landing_max = $&kmax
echo slope_max_mv_ps = $&slopemax
echo replica_window_min_ps = $&repmin
echo residual_min = $&resmin
echo residual_max = $&resmax
echo trip_to_fall_max_ps = $&t2fmax
echo sae_after_wl_off_min_ps = $&aftmin
echo sae_after_wl_off_max_ps = $&aftmax
echo bl_lowest_mv = $&blmv
echo rbl_lowest_mv = $&rblmv
* lines: the mux, the threshold, VREF and the restore
* each line's swing runs from its own level as the wordline passes 10% of the supply; SL0 reads
* BL0 and SL2 reads BL8 at word 0; the threshold is VDD less RL at SAE beside those two lines
* VREF is taken as PRE_N rises and RL holds its sample
* each saved line is taken 4 ns after PRE_N falls, against VDD, and RL against VREF
let ratiomin = 1e6
let thmin = 1e6
let restmax = 0
let verrmax = 0
let n = 12
while n lt 20
  let c = n - 12
  let t0 = 5n + n*10n
  let t1 = t0 + 10n
  meas tran pxm max v(xrom.PRE_N) from=$&t0 to=$&t1
  meas tran pnm min v(xrom.PRE_N) from=$&t0 to=$&t1
  let okp = (pxm gt vh) * (pnm lt vh)
  if okp lt 1
    echo ladder_incomplete: cycle $&n has no PRE_N edge
    quit 1
  end
  meas tran tsae when v(xrom.SAE)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran twl10 when v(xrom.WLREF)=$&v10 rise=1 from=$&t0 to=$&t1
  meas tran tpf when v(xrom.PRE_N)=$&vh fall=1 from=$&tsae to=$&t1
  meas tran tpr when v(xrom.PRE_N)=$&vh rise=1 from=$&t0 to=$&tsae
  meas tran vrs find v(xrom.VREF) at=$&tpr
  meas tran vds find v(VDDM) at=$&tpr
  let verr = 100*abs(vrs/(0.9*vds) - 1)
  if verr gt verrmax
    let verrmax = verr
  end
  meas tran vd find v(VDDM) at=$&tsae
  meas tran sla find v(xrom.SL0) at=$&twl10
  meas tran sls find v(xrom.SL0) at=$&tsae
  meas tran bla find v(xrom.BL0) at=$&twl10
  meas tran bls find v(xrom.BL0) at=$&tsae
  meas tran rls find v(xrom.RL0) at=$&tsae
  let ratio0 = (sla - sls)/(bla - bls)
  let th0 = vd - rls
  meas tran sla find v(xrom.SL2) at=$&twl10
  meas tran sls find v(xrom.SL2) at=$&tsae
  meas tran bla find v(xrom.BL8) at=$&twl10
  meas tran bls find v(xrom.BL8) at=$&tsae
  meas tran rls find v(xrom.RL2) at=$&tsae
  let ratio2 = (sla - sls)/(bla - bls)
  let th2 = vd - rls
  let ratioc = ratio0
  if ratio2 lt ratioc
    let ratioc = ratio2
  end
  let thc = th0
  if th2 lt thc
    let thc = th2
  end
  let thmv = 1000*thc
  echo sl_bl_ratio_c$&c = $&ratioc
  echo threshold_mv_c$&c = $&thmv
  if c gt 0
    if c lt 5
      if ratioc lt ratiomin
        let ratiomin = ratioc
      end
    end
    if c lt 6
      if thc/vd lt thmin
        let thmin = thc/vd
      end
    end
  end
  let tr = tpf + 4n
  meas tran vrr find v(xrom.VREF) at=$&tr
  foreach l RL0 RL2
    meas tran vl find v(xrom.$l) at=$&tr
    let dv = 1000*abs(vl - vrr)
    if dv gt restmax
      let restmax = dv
    end
  end
  meas tran vdr find v(VDDM) at=$&tr
  foreach l SL0 SL2 BL0 BL2 BL5 BL7 BL8 BL10 BL13 BL15
    meas tran vl find v(xrom.$l) at=$&tr
    let dv = 1000*abs(vdr - vl)
    if dv gt restmax
      let restmax = dv
    end
  end
  let n = n + 1
end
echo sl_bl_ratio_min = $&ratiomin
echo threshold_vdd_min = $&thmin
echo vref_error_pct = $&verrmax
echo restore_mv = $&restmax
.endc

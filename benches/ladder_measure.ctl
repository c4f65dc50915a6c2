* ladder_measure.ctl: the ladder bench's measurement (its .control block), included by
* benches/ladder.sp and by the test deck that tests/test_ladder_measure.tcl writes. Reads
* cycles n = 12..19 (clock at 5 ns + n x 10 ns, code n - 12) and expects the nodes VDDM,
* xrom.SAE, xrom.SL0, xrom.SL2, xrom.WLREF, xrom.RBL, xrom.xtim.RWLA/C/D/E and the constant
* vector c_vdd_p (.csparam).
.control
set num_threads=1
save v(CLKM) v(VDDM) v(xrom.SAE) v(xrom.SL0) v(xrom.SL2) v(xrom.RL0) v(xrom.RL2) v(xrom.WLREF)
+ v(xrom.RBL) v(xrom.xtim.RWLA) v(xrom.xtim.RWLC) v(xrom.xtim.RWLD) v(xrom.xtim.RWLE)
+ v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3)
tran 5p 205n 0 50p
let vh = c_vdd_p/2
* the group line that is on at each code (table in spice/rom_trimdec.spice)
let grp = vector(8)
let sw = vector(8)
let wlmin = 1e6
let n = 12
while n lt 20
  let c = n - 12
  let t0 = 5n + n*10n
  let t1 = t0 + 10n
  * every event must be found in every cycle: a cycle without one stops the block with no
  * figures (a failed measure would keep an old value)
  meas tran sxm max v(xrom.SAE) from=$&t0 to=$&t1
  meas tran wxm max v(xrom.WLREF) from=$&t0 to=$&t1
  meas tran rxm min v(xrom.RBL) from=$&t0 to=$&t1
  let okc = (sxm gt vh) * (wxm gt vh) * (rxm lt vh)
  if okc lt 1
    echo ladder_incomplete: cycle $&n has no SAE, wordline or replica trip
    quit 1
  end
  meas tran tsae when v(xrom.SAE)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran twl when v(xrom.WLREF)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran twlf when v(xrom.WLREF)=$&vh fall=1 from=$&twl to=$&t1
  let wloff = 1e12*(tsae - twlf)
  if wloff lt wlmin
    let wlmin = wloff
  end
  meas tran trbl when v(xrom.RBL)=$&vh fall=1 from=$&t0 to=$&t1
  if c lt 3
    meas tran trwl when v(xrom.xtim.RWLA)=$&vh rise=1 from=$&t0 to=$&t1
  end
  if c eq 3
    meas tran trwl when v(xrom.xtim.RWLC)=$&vh rise=1 from=$&t0 to=$&t1
  end
  if c eq 4
    meas tran trwl when v(xrom.xtim.RWLC)=$&vh rise=1 from=$&t0 to=$&t1
  end
  if c eq 5
    meas tran trwl when v(xrom.xtim.RWLD)=$&vh rise=1 from=$&t0 to=$&t1
  end
  if c gt 5
    meas tran trwl when v(xrom.xtim.RWLE)=$&vh rise=1 from=$&t0 to=$&t1
  end
  meas tran vd find v(VDDM) at=$&tsae
  meas tran s0 find v(xrom.SL0) at=$&tsae
  meas tran s2 find v(xrom.SL2) at=$&tsae
  let swc = 1000*(vd - (s0 + s2)/2)
  let sw[c] = swc
  let skew = 1e12*(twl - trwl)
  let resid = 1e12*((tsae - twl) - (trbl - trwl))
  let trep = 1e12*(trbl - trwl)
  let tl = 1e12*(tsae - trbl)
  echo tl_ps_c$&c = $&tl
  echo swing_mv_c$&c = $&swc
  echo skew_ps_c$&c = $&skew
  echo resid_ps_c$&c = $&resid
  echo trep_ps_c$&c = $&trep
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
echo k_landing_min = $&kmin
echo sae_after_wl_off_ps = $&wlmin
echo k_landing_max = $&kmax
.endc

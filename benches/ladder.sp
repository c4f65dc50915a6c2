* wander-rom ladder bench: the whole macro reads the reference word s=0 (1010: bits 0 and 2
* store 0) once with each trim code, twice round the ladder, from a settled supply.
* Prints, from the second pass, the stored-0 swing at sense enable for each code, the swing
* step k(c) = swing(c+1)/swing(c) (design review R2; the guard code's step must lie in
* [1.50, 1.64] wherever a first pass can land, codes 2-5), the skew between the data
* wordline and the replica wordline (R8), and the residual of the detector-to-SAE
* cancellation: data window (WL 50% to SAE) less replica window (RWL 50% to RBL at VDD/2), and
* how long after the data wordline falls through VDD/2 the sense enable rises (worst code).
.param tclk=10n
.csparam c_vdd_p={vdd}
.option method=gear klu
VDDM VDDM 0 PWL(0 0 20n {vdd})
VDDL VDDL 0 PWL(0 0 20n {vdd})
* clock rises at 5 ns + n x 10 ns; the inputs change on falling edges, as rom_trim launches them
VCK ck_s 0 PULSE(0 {vdd} 5n 100p 100p {tclk/2-100p} {tclk})
RCK ck_s ck_r 50
xckb1 ck_r 0 0 VDDL VDDL ck_b1 sky130_fd_sc_hd__clkbuf_4
xckb2 ck_b1 0 0 VDDL VDDL CLKM sky130_fd_sc_hd__clkbuf_4
* read n >= 4 uses code (n-4) mod 8
VT0 t0_s 0 PULSE(0 {vdd} 50n 100p 100p 9.9n 20n)
VT1 t1_s 0 PULSE(0 {vdd} 60n 100p 100p 19.9n 40n)
VT2 t2_s 0 PULSE(0 {vdd} 80n 100p 100p 39.9n 80n)
RT0 t0_s t0_r 50
RT1 t1_s t1_r 50
RT2 t2_s t2_r 50
xbt0 t0_r 0 0 VDDL VDDL TRIMM0 sky130_fd_sc_hd__buf_2
xbt1 t1_r 0 0 VDDL VDDL TRIMM1 sky130_fd_sc_hd__buf_2
xbt2 t2_r 0 0 VDDL VDDL TRIMM2 sky130_fd_sc_hd__buf_2
* REF = 1, A = 0, CEN_N = 0 through kit buffers (tie cells stand for the logic's outputs)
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
.end

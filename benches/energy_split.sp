* energy split: the macro's blocks on their own supplies, beside a single-supply rom_macro
.param tclk=10n
.csparam c_vdd_p={vdd}
.option method=gear klu

* supplies: one a branch, all ramped together so the latches start defined
Vregs vdd_regs 0 PWL(0 0 20n {vdd})
Vtrimdec vdd_trimdec 0 PWL(0 0 20n {vdd})
Vtiming vdd_timing 0 PWL(0 0 20n {vdd})
Vpredec vdd_predec 0 PWL(0 0 20n {vdd})
Vrowdec vdd_rowdec 0 PWL(0 0 20n {vdd})
Vcolumns vdd_columns 0 PWL(0 0 20n {vdd})
Vprecharge vdd_precharge 0 PWL(0 0 20n {vdd})
Vvref vdd_vref 0 PWL(0 0 20n {vdd})
Vsa0 vdd_sa0 0 PWL(0 0 20n {vdd})
Vsa1 vdd_sa1 0 PWL(0 0 20n {vdd})
Vsa2 vdd_sa2 0 PWL(0 0 20n {vdd})
Vsa3 vdd_sa3 0 PWL(0 0 20n {vdd})
Vrefline vdd_refline 0 PWL(0 0 20n {vdd})
Vmacro VDDM 0 PWL(0 0 20n {vdd})
VDDL VDDL 0 PWL(0 0 20n {vdd})

* clock rises at 5 ns + n x 10 ns, inputs change on falling edges
VCK ck_s 0 PULSE(0 {vdd} 5n 100p 100p {tclk/2-100p} {tclk})
* from 20 ns, even reads take reference word 0 and odd reads data word 21 (a = 010101)
VREFS ref_s 0 PULSE(0 {vdd} 20n 100p 100p 9.9n 20n)
VAS a_s 0 PULSE(0 {vdd} 30n 100p 100p 9.9n 20n)

* split copy: inputs through its own kit buffers
RCK ck_s ck_r 50
RREF ref_s ref_r 50
RA a_s a_r 50
xckb1 ck_r 0 0 VDDL VDDL ck_b1 sky130_fd_sc_hd__clkbuf_4
xckb2 ck_b1 0 0 VDDL VDDL CLK sky130_fd_sc_hd__clkbuf_4
xbref ref_r 0 0 VDDL VDDL REF sky130_fd_sc_hd__buf_2
xbaon a_r 0 0 VDDL VDDL AON sky130_fd_sc_hd__buf_2
xbaoff 0 0 0 VDDL VDDL AOFF sky130_fd_sc_hd__buf_2
xbtr1 VDDL 0 0 VDDL VDDL TRON sky130_fd_sc_hd__buf_2
xbtr0 0 0 0 VDDL VDDL TROFF sky130_fd_sc_hd__buf_2

* latches: word 21 or reference word 0 (a on), enabled
xreg CLK AOFF AON AOFF AON AOFF AON AOFF REF AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 START REFL vdd_regs 0 rom_regs

* timing path, trim code 3
xtdec TRON TRON TROFF EN0 EN1 EN2 EN3 EN4 EN5 EN6 vdd_trimdec 0 rom_trimdec
xtim START EN0 EN1 EN2 EN3 EN4 EN5 EN6 PRE_N TRIP WDC SAE RBL vdd_timing 0 rom_timing

* rows
xpd AQ2 AQ3 AQ4 AQ5 REFL START WDC TRIP PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF vdd_predec 0 rom_predec
xrd PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF vdd_rowdec 0 rom_rowdec
xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF 0 rom_array

* columns and sensing
xcs AQ0 AQ1 MUX_N0 MUX_N1 MUX_N2 MUX_N3 vdd_columns 0 rom_colsel
xcm BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SL0 SL1 SL2 SL3 MUX_N0 MUX_N1 MUX_N2 MUX_N3 vdd_columns rom_colmux
xpc BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SL0 SL1 SL2 SL3 PRE_N PRE vdd_precharge 0 rom_precharge
xvr VREF vdd_vref 0 rom_vref
xrl0 RL0 PRE_N PRE VREF vdd_refline 0 rom_refline
xrl1 RL1 PRE_N PRE VREF vdd_refline 0 rom_refline
xrl2 RL2 PRE_N PRE VREF vdd_refline 0 rom_refline
xrl3 RL3 PRE_N PRE VREF vdd_refline 0 rom_refline
xsa0 SL0 RL0 SAE DOUT0 vdd_sa0 0 rom_sa
xsa1 SL1 RL1 SAE DOUT1 vdd_sa1 0 rom_sa
xsa2 SL2 RL2 SAE DOUT2 vdd_sa2 0 rom_sa
xsa3 SL3 RL3 SAE DOUT3 vdd_sa3 0 rom_sa

* output load: a kit flop's D pin and 5 fF
xdl0 CLK DOUT0 0 0 VDDL VDDL fq0 sky130_fd_sc_hd__dfxtp_1
xdl1 CLK DOUT1 0 0 VDDL VDDL fq1 sky130_fd_sc_hd__dfxtp_1
xdl2 CLK DOUT2 0 0 VDDL VDDL fq2 sky130_fd_sc_hd__dfxtp_1
xdl3 CLK DOUT3 0 0 VDDL VDDL fq3 sky130_fd_sc_hd__dfxtp_1
CL0 DOUT0 0 5f
CL1 DOUT1 0 5f
CL2 DOUT2 0 5f
CL3 DOUT3 0 5f

* single-supply twin: the same inputs through buffers of its own
RCKM ck_s ckm_r 50
RREFM ref_s refm_r 50
RAM a_s am_r 50
xckm1 ckm_r 0 0 VDDL VDDL ckm_b1 sky130_fd_sc_hd__clkbuf_4
xckm2 ckm_b1 0 0 VDDL VDDL CLKM sky130_fd_sc_hd__clkbuf_4
xbrefm refm_r 0 0 VDDL VDDL REFM sky130_fd_sc_hd__buf_2
xbaonm am_r 0 0 VDDL VDDL AONM sky130_fd_sc_hd__buf_2
xbaoffm 0 0 0 VDDL VDDL AOFFM sky130_fd_sc_hd__buf_2
xbtr1m VDDL 0 0 VDDL VDDL TRONM sky130_fd_sc_hd__buf_2
xbtr0m 0 0 0 VDDL VDDL TROFFM sky130_fd_sc_hd__buf_2
xrom CLKM AOFFM AONM AOFFM AONM AOFFM AONM AOFFM REFM TRONM TRONM TROFFM
+ DOUTM0 DOUTM1 DOUTM2 DOUTM3 VDDM 0 rom_macro
xdm0 CLKM DOUTM0 0 0 VDDL VDDL fqm0 sky130_fd_sc_hd__dfxtp_1
xdm1 CLKM DOUTM1 0 0 VDDL VDDL fqm1 sky130_fd_sc_hd__dfxtp_1
xdm2 CLKM DOUTM2 0 0 VDDL VDDL fqm2 sky130_fd_sc_hd__dfxtp_1
xdm3 CLKM DOUTM3 0 0 VDDL VDDL fqm3 sky130_fd_sc_hd__dfxtp_1
CLM0 DOUTM0 0 5f
CLM1 DOUTM1 0 5f
CLM2 DOUTM2 0 5f
CLM3 DOUTM3 0 5f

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

* reads 10 to 15 are measured: reference word 0 reads 1010, data word 21 reads 1100
* the dummy lines settle on VREF for about 80 ns after the ramp, and reads 4 and 5 read 1111
* a read with no sense enable stops the bench, since its energy would mean nothing
* dout is taken 0.5 ns before the next rising edge
.control
set num_threads=1
save v(CLK) v(SAE) v(xrom.SAE) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3)
+ v(DOUTM0) v(DOUTM1) v(DOUTM2) v(DOUTM3)
+ i(Vregs) i(Vtrimdec) i(Vtiming) i(Vpredec) i(Vrowdec) i(Vcolumns) i(Vprecharge) i(Vvref)
+ i(Vsa0) i(Vsa1) i(Vsa2) i(Vsa3) i(Vrefline) i(Vmacro)
+ v(PA0) v(PA1) v(PA2) v(PA3) v(PAR) v(PB0) v(PB1) v(PB2) v(PB3) v(PBREF)
tran 5p 165n 0 50p
let vd = c_vdd_p
let vh = vd/2
let errors = 0
let errors_macro = 0
let n = 10
while n lt 16
  let t0 = 5n + n*10n
  let t1 = t0 + 10n
  let ts = t1 - 0.5n
  meas tran sx max v(SAE) from=$&t0 to=$&t1
  meas tran sxm max v(xrom.SAE) from=$&t0 to=$&t1
  let ok = (sx gt vh) * (sxm gt vh)
  if ok lt 1
    echo energy_split_incomplete: read $&n has no sense enable
    quit 1
  end
  let want = 0*vector(4)
  let want[3] = 1
  if n % 2 eq 0
    let want[1] = 1
  else
    let want[2] = 1
  end
  foreach b 0 1 2 3
    meas tran q find v(DOUT$b) at=$&ts
    meas tran qm find v(DOUTM$b) at=$&ts
    if (q gt vh) ne want[$b]
      let errors = errors + 1
    end
    if (qm gt vh) ne want[$b]
      let errors_macro = errors_macro + 1
    end
  end
  let n = n + 1
end
let errors_all = errors + errors_macro
echo bit_errors = $&errors_all

let total = 0
let total_ref = 0
let total_data = 0
foreach s regs trimdec timing predec rowdec columns precharge vref sa0 sa1 sa2 sa3 refline macro
  let eref = 0
  let edata = 0
  let n = 10
  while n lt 16
    let t0 = 5n + n*10n
    let t1 = t0 + 10n
    meas tran qc integ i(v$s) from=$&t0 to=$&t1
    if n % 2 eq 0
      let eref = eref - 1e12*qc*vd/3
    else
      let edata = edata - 1e12*qc*vd/3
    end
    let n = n + 1
  end
  let e = (eref + edata)/2
  let part_{$s} = e
  echo e_{$s}_ref_pj = $&eref
  echo e_{$s}_data_pj = $&edata
  echo e_{$s}_pj = $&e
  let total = total + e
  let total_ref = total_ref + eref
  let total_data = total_data + edata
end

* the last source is the single-supply twin: take it out of the sum
let total = total - e
let total_ref = total_ref - eref
let total_data = total_data - edata
let gap = 100*(total - e)/e
echo e_sum_ref_pj = $&total_ref
echo e_sum_data_pj = $&total_data
echo e_sum_pj = $&total
echo sum_against_macro_pct = $&gap

* the plan's parts: trim decode with the timing path, the dummy lines' well supply with the divider
let sa_pj = part_sa0 + part_sa1 + part_sa2 + part_sa3
let timing_pj = part_timing + part_trimdec
let latches_pj = part_regs
let predec_pj = part_predec
let rowdec_pj = part_rowdec
let precharge_pj = part_precharge
let columns_pj = part_columns
let divider_pj = part_vref + part_refline
let total_pj = part_macro
echo sa_pj = $&sa_pj
echo timing_pj = $&timing_pj
echo latches_pj = $&latches_pj
echo predec_pj = $&predec_pj
echo rowdec_pj = $&rowdec_pj
echo precharge_pj = $&precharge_pj
echo columns_pj = $&columns_pj
echo divider_pj = $&divider_pj
echo total_pj = $&total_pj

* predecode lines: half-supply crossings in each measured read, counted from the falling clock
* edge before the read's rising edge to the one after it, since the latches pass the read's
* address while the clock is low; the most by one line, and the rises of all lines together
* a read with no pa or no pb line rising stops the bench, since its count would mean nothing
let lv = c_vdd_p/2
let ltime = time
let ltime_n = length(ltime)
let ltime1 = ltime[1,ltime_n-1]
let cross_max = 0
let rises_max = 0
let n = 10
while n lt 16
  let ta = n*10n
  let tb = ta + 10n
  let win = (ltime1 gt ta) * (ltime1 le tb)
  let rises_pa = 0
  let rises_pb = 0
  foreach l PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF
    let hi = v($l) gt lv
    let step = hi[1,ltime_n-1] - hi[0,ltime_n-2]
    let nr = floor(mean((step gt 0.5)*win)*(ltime_n - 1) + 0.5)
    let nf = floor(mean((step lt -0.5)*win)*(ltime_n - 1) + 0.5)
    if nr + nf gt cross_max
      let cross_max = nr + nf
    end
    let line_rises_{$l} = nr
  end
  let rises_pa = line_rises_PA0 + line_rises_PA1 + line_rises_PA2 + line_rises_PA3 + line_rises_PAR
  let rises_pb = line_rises_PB0 + line_rises_PB1 + line_rises_PB2 + line_rises_PB3 + line_rises_PBREF
  if rises_pa lt 1
    echo energy_split_incomplete: read $&n has no pa line rising
    quit 1
  end
  if rises_pb lt 1
    echo energy_split_incomplete: read $&n has no pb line rising
    quit 1
  end
  if rises_pa + rises_pb gt rises_max
    let rises_max = rises_pa + rises_pb
  end
  let n = n + 1
end
echo line_crossings_max = $&cross_max
echo line_rises_max = $&rises_max
.endc
.end

* model landing: the macro's reference reads, eight at the code below the model's first pass and eight at that first pass
.param lo=1 hi=2 tclk=10n
.csparam c_vdd_p={vdd}
.csparam c_tclk={tclk}
.option method=gear klu
VDDM VDDM 0 {vdd}
VDDL VDDL 0 {vdd}

* clock rises at 5 ns + n x 10 ns; inputs change on falling edges, through kit buffers
VCK ck_s 0 PULSE(0 {vdd} 5n 100p 100p {tclk/2-100p} {tclk})
RCK ck_s ck_r 50
xckb1 ck_r 0 0 VDDL VDDL ck_b1 sky130_fd_sc_hd__clkbuf_4
xckb2 ck_b1 0 0 VDDL VDDL CLKM sky130_fd_sc_hd__clkbuf_4
* reference words s = 0, 1, 2, 3 in turn, as the search reads them
VA0 a0_s 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
VA1 a1_s 0 PULSE(0 {vdd} 20n 100p 100p 19.9n 40n)
RA0 a0_s a0_r 50
RA1 a1_s a1_r 50
xba0 a0_r 0 0 VDDL VDDL AM0 sky130_fd_sc_hd__buf_2
xba1 a1_r 0 0 VDDL VDDL AM1 sky130_fd_sc_hd__buf_2
xbhi VDDL 0 0 VDDL VDDL HIM sky130_fd_sc_hd__buf_2
xblo 0 0 0 VDDL VDDL LOM sky130_fd_sc_hd__buf_2
* code lo for reads 0 to 9, code hi from read 10: each bit steps at the falling edge at 100 ns
Vt0 t0_s 0 PWL(0 {vdd*(lo - 2*floor(lo/2))} 100n {vdd*(lo - 2*floor(lo/2))}
+ 100.1n {vdd*(hi - 2*floor(hi/2))})
Vt1 t1_s 0 PWL(0 {vdd*(floor(lo/2) - 2*floor(lo/4))} 100n {vdd*(floor(lo/2) - 2*floor(lo/4))}
+ 100.1n {vdd*(floor(hi/2) - 2*floor(hi/4))})
Vt2 t2_s 0 PWL(0 {vdd*floor(lo/4)} 100n {vdd*floor(lo/4)} 100.1n {vdd*floor(hi/4)})
RT0 t0_s t0_r 50
RT1 t1_s t1_r 50
RT2 t2_s t2_r 50
xbt0 t0_r 0 0 VDDL VDDL TRIMM0 sky130_fd_sc_hd__buf_2
xbt1 t1_r 0 0 VDDL VDDL TRIMM1 sky130_fd_sc_hd__buf_2
xbt2 t2_r 0 0 VDDL VDDL TRIMM2 sky130_fd_sc_hd__buf_2

xrom CLKM LOM AM0 AM1 LOM LOM LOM LOM HIM TRIMM0 TRIMM1 TRIMM2 DOUT0 DOUT1 DOUT2 DOUT3 VDDM 0 rom_macro
* DOUT loads: a kit flop's D pin and 5 fF each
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

* reads 0 and 1 settle the lines; reads 2 to 9 are at code lo and 10 to 17 at code hi
* a read without SAE stops the bench, since the search counts it neither way
.control
set num_threads=1
save v(CLKM) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(xrom.SAE)
tran 5p 186n 0 50p
let vh = c_vdd_p/2
let errors_lo = 0
let errors_hi = 0
let n = 2
while n lt 18
  let t0 = 5n + n*c_tclk
  let t1 = t0 + c_tclk
  let tq = t1 - 50p
  meas tran sxm max v(xrom.SAE) from=$&t0 to=$&t1
  if sxm lt vh
    echo model_landing: read $&n has no sense enable
    quit 1
  end
  meas tran q0 find v(DOUT0) at=$&tq
  meas tran q1 find v(DOUT1) at=$&tq
  meas tran q2 find v(DOUT2) at=$&tq
  meas tran q3 find v(DOUT3) at=$&tq
  let got = (q0 gt vh) + 2*(q1 gt vh) + 4*(q2 gt vh) + 8*(q3 gt vh)
  let want = 10 - 5*(n - 2*floor(n/2))
  if got ne want
    if n lt 10
      let errors_lo = errors_lo + 1
    else
      let errors_hi = errors_hi + 1
    end
  end
  let n = n + 1
end
echo ref_errors_lo = $&errors_lo
echo ref_errors_hi = $&errors_hi
.endc
.end

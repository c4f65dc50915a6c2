* model comparison: the macro reads words 2 and 3 in turn at a fixed trim code, supply settled
.param code=3 tclk=10n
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
* a0 high for the reads at 15, 35, 55 and 75 ns: word 3 there, word 2 in between
VA0 a0_s 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
RA0 a0_s a0_r 50
xba0 a0_r 0 0 VDDL VDDL AM0 sky130_fd_sc_hd__buf_2
xbhi VDDL 0 0 VDDL VDDL HIM sky130_fd_sc_hd__buf_2
xblo 0 0 0 VDDL VDDL LOM sky130_fd_sc_hd__buf_2
Vt0 t0_s 0 {vdd*(code - 2*floor(code/2))}
Vt1 t1_s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 t2_s 0 {vdd*floor(code/4)}
xbt0 t0_s 0 0 VDDL VDDL TRIMM0 sky130_fd_sc_hd__buf_2
xbt1 t1_s 0 0 VDDL VDDL TRIMM1 sky130_fd_sc_hd__buf_2
xbt2 t2_s 0 0 VDDL VDDL TRIMM2 sky130_fd_sc_hd__buf_2

xrom CLKM LOM AM0 HIM LOM LOM LOM LOM LOM TRIMM0 TRIMM1 TRIMM2 DOUT0 DOUT1 DOUT2 DOUT3 VDDM 0 rom_macro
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

.control
set num_threads=1
save v(CLKM) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3)
tran 5p 86n 0 50p
let vh = c_vdd_p/2
let access = 0
let errors = 0
* reads at 25 ns to 75 ns; every DOUT bit toggles in each
let n = 2
while n lt 8
  let t0 = 5n + n*c_tclk
  let t1 = t0 + c_tclk
  let tq = t1 - 50p
  meas tran tck when v(CLKM)=$&vh rise=1 from=$&t0 to=$&t1
  let word = 2 + (n - 2*floor(n/2))
  meas tran q0 find v(DOUT0) at=$&tq
  meas tran q1 find v(DOUT1) at=$&tq
  meas tran q2 find v(DOUT2) at=$&tq
  meas tran q3 find v(DOUT3) at=$&tq
  let got = (q0 gt vh) + 2*(q1 gt vh) + 4*(q2 gt vh) + 8*(q3 gt vh)
  let want = 6 + 3*(word - 2)
  if got ne want
    let errors = errors + 1
  else
    meas tran x0 when v(DOUT0)=$&vh cross=1 from=$&t0 to=$&t1
    meas tran x1 when v(DOUT1)=$&vh cross=1 from=$&t0 to=$&t1
    meas tran x2 when v(DOUT2)=$&vh cross=1 from=$&t0 to=$&t1
    meas tran x3 when v(DOUT3)=$&vh cross=1 from=$&t0 to=$&t1
    let tlast = x0
    if x1 gt tlast
      let tlast = x1
    end
    if x2 gt tlast
      let tlast = x2
    end
    if x3 gt tlast
      let tlast = x3
    end
    if tlast - tck gt access
      let access = tlast - tck
    end
  end
  let n = n + 1
end
echo read_errors = $&errors
let access_ns = access*1e9
echo access_ns = $&access_ns
.endc
.end

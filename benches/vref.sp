vref: rom_vref with its four dummy lines, noise against 4kTR and the settling at power-up
.csparam c_vdd_p={vdd}
* the macro bench's supply ramp from 0 V; the DC value sets the operating point for ac and noise
VDDS vdd_s 0 DC {vdd} AC 0 PWL(0 0 60n {vdd})
RDD vdd_s VDD 0.2
Vss VSS 0 0

* precharge on and SAE low, as in the search's wait with CEN_N high
Xbpre VSS VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_2
XiPRE PRE_N VSS VSS VDD VDD PRE sky130_fd_sc_hd__inv_1
Xbsae VSS VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_2

* the divider, the four dummy lines sampling it and the SA inputs on them; SL sits at VDD
Xvr VREF VDD VSS rom_vref
xrl0 RL0 PRE_N PRE VREF VDD VSS rom_refline
xrl1 RL1 PRE_N PRE VREF VDD VSS rom_refline
xrl2 RL2 PRE_N PRE VREF VDD VSS rom_refline
xrl3 RL3 PRE_N PRE VREF VDD VSS rom_refline
xsa0 VDD RL0 SAE DOUT0 VDD VSS rom_sa
xsa1 VDD RL1 SAE DOUT1 VDD VSS rom_sa
xsa2 VDD RL2 SAE DOUT2 VDD VSS rom_sa
xsa3 VDD RL3 SAE DOUT3 VDD VSS rom_sa
Cw_DOUT0 DOUT0 VSS 5f  $ wire estimate: DOUT to the flop, the specification's 5 fF
Cw_DOUT1 DOUT1 VSS 5f  $ wire estimate: DOUT to the flop, the specification's 5 fF
Cw_DOUT2 DOUT2 VSS 5f  $ wire estimate: DOUT to the flop, the specification's 5 fF
Cw_DOUT3 DOUT3 VSS 5f  $ wire estimate: DOUT to the flop, the specification's 5 fF

* test current for VREF's source impedance, off but in the ac run
Iz VSS VREF DC 0 AC 0
* absolute temperature, for 4kT
Btk tk 0 V=temper+273.15

.include $ROOT/spice/rom_vref.spice
.include $ROOT/spice/rom_refline.spice

* a 1:9 divider's source resistance is 0.09 of its total, which gives its current
* noise: the density at 1 kHz, far below the decap's corner, against 4kT times the real part of
* VREF's source impedance there; a resistor model that drops its noise gives a ratio near 0
* power-up: the search reads code 0 after its 32-cycle wait, 320 ns after reset is released at
* 80 ns in the macro bench, so VREF is taken at 400 ns
.control
set num_threads=1
op
let vtk = v(tk)
let vref_op_err = 100*(v(vref)/(0.9*c_vdd_p) - 1)
echo vref_dc_error_pct = $&vref_op_err
alter iz acmag=1
ac lin 1 1k 1k
let zr = real(v(vref))
let zr_kohm = zr/1000
echo source_resistance_kohm = $&zr_kohm
let idiv = 1e6*0.09*c_vdd_p/zr
echo divider_current_ua = $&idiv
alter iz acmag=0
alter vdds acmag=1
noise v(VREF) vdds lin 2 1k 2k
setplot noise1
let vn = onoise_spectrum[0]
let vn_th = sqrt(4*1.380649e-23*op1.vtk*ac1.zr)
let vn_nv = 1e9*vn
let ratio = vn/vn_th
echo noise_nv_rthz = $&vn_nv
echo noise_ratio = $&ratio
tran 0.2n 400n
let last = length(time) - 1
let e_end = 100*abs(v(vref)[last]/(0.9*v(vdd)[last]) - 1)
echo power_up_error_pct = $&e_end
.endc
.end

* model block: clock to START, START to the lines, trip to the wordline's fall and to SAE, a stored 0 at SAE
.param code=3
.csparam c_vdd_p={vdd}
.csparam c_code={code}
.option method=gear klu
Vdd VDD 0 {vdd}
Vss VSS 0 0

* clock: 100 MHz, 100 ps edges, 50 ohm source, kit clock buffers to the pin
VCK ck_s 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
RCK ck_s ck_r 50
xckb1 ck_r VSS VSS VDD VDD ck_b1 sky130_fd_sc_hd__clkbuf_4
xckb2 ck_b1 VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_4

* word 2: row 0, column select 2; enabled, reference off, trim code from the parameter
Vlo LO 0 0
Vc0 C0 0 {vdd*(code - 2*floor(code/2))}
Vc1 C1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc2 C2 0 {vdd*floor(code/4)}

* the macro's latches: the clock pin's load and START's source
xreg CLK LO LO VDD LO LO LO LO LO AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 START REFL VDD VSS rom_regs

* timing path and rows
xtdec C0 C1 C2 EN0 EN1 EN2 EN3 EN4 EN5 EN6 VDD VSS rom_trimdec
xtim START EN0 EN1 EN2 EN3 EN4 EN5 EN6 PRE_N TRIP WDC SAE RBL VDD VSS rom_timing
xpd AQ2 AQ3 AQ4 AQ5 REFL START WDC TRIP PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF VDD VSS rom_predec
xrd PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VDD VSS rom_rowdec

* the column as in the macro: word 2 reads 0110, so SL0 and SL3 fall and SL1 and SL2 hold
xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VSS rom_array
xcs AQ0 AQ1 MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD VSS rom_colsel
xcm BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SL0 SL1 SL2 SL3 MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD rom_colmux
xpc BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SL0 SL1 SL2 SL3 PRE_N PRE VDD VSS rom_precharge
xvr VREF VDD VSS rom_vref
xrl0 RL0 PRE_N PRE VREF VDD VSS rom_refline
xrl1 RL1 PRE_N PRE VREF VDD VSS rom_refline
xrl2 RL2 PRE_N PRE VREF VDD VSS rom_refline
xrl3 RL3 PRE_N PRE VREF VDD VSS rom_refline
xsa0 SL0 RL0 SAE DOUT0 VDD VSS rom_sa
xsa1 SL1 RL1 SAE DOUT1 VDD VSS rom_sa
xsa2 SL2 RL2 SAE DOUT2 VDD VSS rom_sa
xsa3 SL3 RL3 SAE DOUT3 VDD VSS rom_sa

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
save v(CLK) v(START) v(WL0) v(TRIP) v(SAE) v(SL0) v(RL0) v(xtim.STARTB) v(xtim.DC)
+ v(xtim.RL0) v(xtim.RL1) v(xtim.RL2) v(xtim.RL3) v(xtim.RL4)
tran 5p 34n 0 50p
let vh = c_vdd_p/2
* the third read, rising edge at 25 ns
let t0 = 24.5n
let t1 = 30n
meas tran sxm max v(SAE) from=$&t0 to=$&t1
meas tran wxm max v(WL0) from=$&t0 to=$&t1
meas tran dxm max v(TRIP) from=$&t0 to=$&t1
let okc = (sxm gt vh) * (wxm gt vh) * (dxm gt vh)
if okc lt 1
  echo model_path: the read has no SAE, wordline or trip
  quit 1
end
meas tran tck when v(CLK)=$&vh rise=1 from=$&t0 to=$&t1
meas tran tst when v(START)=$&vh rise=1 from=$&t0 to=$&t1
meas tran twl when v(WL0)=$&vh rise=1 from=$&t0 to=$&t1
meas tran twlf when v(WL0)=$&vh fall=1 from=$&twl to=$&t1
meas tran tsae when v(SAE)=$&vh rise=1 from=$&t0 to=$&t1
* the trip: the latch output less the detector copy's delay, as the ladder bench takes it
meas tran tdn when v(TRIP)=$&vh rise=1 from=$&t0 to=$&t1
meas tran tsb when v(xtim.STARTB)=$&vh fall=1 from=$&t0 to=$&t1
meas tran tdc when v(xtim.DC)=$&vh rise=1 from=$&t0 to=$&t1
let ttrip = tdn - (tdc - tsb)
* each code's first replica line at 90%, from rom_trimdec: the cells conduct from near its top
let v90 = 0.9*c_vdd_p
let c = c_code
if c lt 3
  meas tran trl when v(xtim.RL3)=$&v90 rise=1 from=$&t0 to=$&t1
end
if c eq 3
  meas tran trl when v(xtim.RL4)=$&v90 rise=1 from=$&t0 to=$&t1
end
if c eq 4
  meas tran trl when v(xtim.RL2)=$&v90 rise=1 from=$&t0 to=$&t1
end
if c eq 5
  meas tran trl when v(xtim.RL1)=$&v90 rise=1 from=$&t0 to=$&t1
end
if c eq 6
  meas tran trl when v(xtim.RL1)=$&v90 rise=1 from=$&t0 to=$&t1
end
if c eq 7
  meas tran trl when v(xtim.RL0)=$&v90 rise=1 from=$&t0 to=$&t1
end
let t_clk_start = tst - tck
let t_start_rl = trl - tst
let t_start_wl = twl - tst
let t_trip_fall = twlf - ttrip
let t_trip_sae = tsae - ttrip
let t_path_trip = ttrip - trl
* a stored 0's signal at SAE, RL0 less SL0, over the data window
meas tran vsl find v(SL0) at=$&tsae
meas tran vrl find v(RL0) at=$&tsae
let signal0 = vrl - vsl
let t_window = twlf - twl
echo t_clk_start = $&t_clk_start
echo t_start_rl = $&t_start_rl
echo t_start_wl = $&t_start_wl
echo t_trip_fall = $&t_trip_fall
echo t_trip_sae = $&t_trip_sae
echo t_path_window = $&t_window
echo signal0_at_sae = $&signal0
echo t_path_replica = $&t_path_trip
.endc
.end

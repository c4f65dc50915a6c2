* model block: SAE to DOUT, rising and falling, for 100 mV of signal
.include $ROOT/spice/rom_vref.spice
.include $ROOT/spice/rom_refline.spice
.include $ROOT/spice/rom_colsel.spice
.include $ROOT/benches/sa_load.spice

.param signal=0.1
.csparam c_vdd_p={vdd}
Vdd VDD 0 {vdd}
Vss VSS 0 0

* clock: 100 MHz, high 1-6, 11-16 and 21-26 ns, 50 ps edges, through kit buffers
Vclk CLKS 0 PWL(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0
+ 21n 0 21.05n {vdd} 26n {vdd} 26.05n 0)
Xbclk CLKS VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
Xbpre CLK VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_4
* PRE for the kick cancel, as rom_precharge makes it
XiPRE PRE_N VSS VSS VDD VDD PRE sky130_fd_sc_hd__inv_1
Xcs VSS VSS MUX_N0 MUX_N1 MUX_N2 MUX_N3 VDD VSS rom_colsel
* SAE 1.5 ns into each read
Vsae SAES 0 PWL(0 0 2.5n 0 2.55n {vdd} 6n {vdd} 6.05n 0 12.5n 0 12.55n {vdd} 16n {vdd} 16.05n 0
+ 22.5n 0 22.55n {vdd} 26n {vdd} 26.05n 0)
Xbsae SAES VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4

* RL sampled from VREF (0.9 of the supply); SL precharged from a level the signal below, above,
* then below it (reads 0, 1, 0)
Xvref VREF VDD VSS rom_vref
Xrl RL PRE_N PRE VREF VDD VSS rom_refline
Vpre VPRES 0 PWL(0 {0.9*vdd-signal} 8n {0.9*vdd-signal} 8.5n {0.9*vdd+signal}
+ 18n {0.9*vdd+signal} 18.5n {0.9*vdd-signal})
Rpre VPRES VPRE 100
Xld SL MUX_N0 MUX_N1 MUX_N2 MUX_N3 PRE_N PRE VPRE VDD VSS sa_load

Xsa SL RL SAE DOUT VDD VSS rom_sa
Xff CLK DOUT VSS VSS VDD VDD Q sky130_fd_sc_hd__dfxtp_1
Cw_DOUT DOUT VSS 5f  $ wire estimate: DOUT to the flop, the specification's 5 fF

.control
set num_threads=1
save v(sae) v(dout) v(sl) v(rl)
tran 5p 27n 0 20p
let vh = c_vdd_p/2
meas tran q1 find v(dout) at=10n
meas tran q2 find v(dout) at=20n
meas tran q3 find v(dout) at=26n
if (q1 gt vh) or (q2 lt vh) or (q3 gt vh)
  echo model_sa: the reads did not give 0, 1, 0
  quit 1
end
meas tran ts2 when v(sae)=$&vh rise=1 from=11n to=20n
meas tran tq2 when v(dout)=$&vh rise=1 from=11n to=20n
meas tran ts3 when v(sae)=$&vh rise=1 from=21n to=27n
meas tran tq3 when v(dout)=$&vh fall=1 from=21n to=27n
let t_sa_rise = tq2 - ts2
let t_sa_fall = tq3 - ts3
echo t_sa_rise = $&t_sa_rise
echo t_sa_fall = $&t_sa_fall
.endc
.end

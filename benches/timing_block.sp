timing_block: rom_timing alone, two reads at trim code 2 (EN2, EN3 and EN4 high, as rom_trimdec drives them)
.param tclk=10n
.csparam c_vdd_p={vdd}
.option method=gear
Vdd VDD 0 PWL(0 0 2n {vdd})
Vss VSS 0 0
* start: high 6-11 ns and 16-21 ns, 50 ps edges, through a kit buffer as from the macro's xor
Vst STS 0 PWL(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0 16n 0 16.05n {vdd} 21n {vdd} 21.05n 0)
Xbst STS VSS VSS VDD VDD START sky130_fd_sc_hd__buf_2
* code 2: lines 2, 3 and 4
Ven0 EN0 0 0
Ven1 EN1 0 0
Ven2 EN2 0 PWL(0 0 2n {vdd})
Ven3 EN3 0 PWL(0 0 2n {vdd})
Ven4 EN4 0 PWL(0 0 2n {vdd})
Ven5 EN5 0 0
Ven6 EN6 0 0
Xdut START EN0 EN1 EN2 EN3 EN4 EN5 EN6 PRE_N DONE WDC SAE RBL VDD VSS rom_timing
* loads as in the macro: pre_n on four latches, the column select and the precharge gates
CPRE PRE_N VSS 30f
* done: five pb gates, p 3 and n 3 each
CDONE DONE VSS 45f
CWDC WDC VSS 5f
CSAE SAE VSS 20f

.control
set num_threads=1
save v(xdut.rl3) v(done) v(xdut.startb) v(xdut.dc)
tran 2p 24n
let vh = c_vdd_p/2
* the second read: supply settled, latch reset by one precharge
let t0 = 15.5n
let t1 = 21n
meas tran rlx max v(xdut.rl3) from=$&t0 to=$&t1
meas tran dnx max v(done) from=$&t0 to=$&t1
meas tran dcx max v(xdut.dc) from=$&t0 to=$&t1
if (rlx lt vh) or (dnx lt vh) or (dcx lt vh)
  echo timing_block_incomplete: no replica line, done or detector copy in the second read
  quit 1
end
* the window as the ladder bench takes it: code 2's first line, rl3, to the trip, which is done
* less the detector copy's delay
meas tran trl when v(xdut.rl3)=$&vh rise=1 from=$&t0 to=$&t1
meas tran tdn when v(done)=$&vh rise=1 from=$&t0 to=$&t1
meas tran tsb when v(xdut.startb)=$&vh fall=1 from=$&t0 to=$&t1
meas tran tdc when v(xdut.dc)=$&vh rise=1 from=$&t0 to=$&t1
let win = 1e12*(tdn - (tdc - tsb) - trl)
echo replica_window_c2_ps = $&win
.endc
.end

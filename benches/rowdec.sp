* row decoder bench

.param tr=100p
Vdd VDD 0 {vdd}
Vss VSS 0 0

* reads of row 15, row 0 and the reference row, 5 ns apart
Vs_a2 s_a2 0 PWL(0 {vdd} 5n {vdd} '5n+tr' 0)
Vs_a3 s_a3 0 PWL(0 {vdd} 5n {vdd} '5n+tr' 0)
Vs_a4 s_a4 0 PWL(0 {vdd} 5n {vdd} '5n+tr' 0)
Vs_a5 s_a5 0 PWL(0 {vdd} 5n {vdd} '5n+tr' 0)
Vs_rf s_rf 0 PWL(0 0 10n 0 '10n+tr' {vdd})
Vs_wl s_wl 0 PWL(0 0 2n 0 '2n+tr' {vdd} 4n {vdd} '4n+tr' 0
+                7n 0 '7n+tr' {vdd} 9n {vdd} '9n+tr' 0
+                12n 0 '12n+tr' {vdd} 14n {vdd} '14n+tr' 0)
* trip: ends each read as the enable falls, clears in precharge
Vs_tr s_tr 0 PWL(0 0 4n 0 '4n+tr' {vdd} 5n {vdd} '5n+tr' 0
+                9n 0 '9n+tr' {vdd} 10n {vdd} '10n+tr' 0
+                14n 0 '14n+tr' {vdd} 15n {vdd} '15n+tr' 0)
* precharge off while a wordline may be up
Vs_pr s_pr 0 PWL(0 0 1.8n 0 '1.8n+tr' {vdd} 4.6n {vdd} '4.6n+tr' 0
+                6.8n 0 '6.8n+tr' {vdd} 9.6n {vdd} '9.6n+tr' 0
+                11.8n 0 '11.8n+tr' {vdd} 14.6n {vdd} '14.6n+tr' 0)

* kit buffers give the inputs a real source impedance and edges
Xb_a2 s_a2 VSS VSS VDD VDD A2 sky130_fd_sc_hd__buf_2
Xb_a3 s_a3 VSS VSS VDD VDD A3 sky130_fd_sc_hd__buf_2
Xb_a4 s_a4 VSS VSS VDD VDD A4 sky130_fd_sc_hd__buf_2
Xb_a5 s_a5 VSS VSS VDD VDD A5 sky130_fd_sc_hd__buf_2
Xb_rf s_rf VSS VSS VDD VDD REFL sky130_fd_sc_hd__buf_2
Xb_wl s_wl VSS VSS VDD VDD WLEN_D sky130_fd_sc_hd__buf_2
* the delayed start is active low
Xi_wl WLEN_D VSS VSS VDD VDD WDC sky130_fd_sc_hd__inv_2
Xb_tr s_tr VSS VSS VDD VDD TRIP sky130_fd_sc_hd__buf_2
Xb_pr s_pr VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_2

.include $ROOT/spice/rom_predec.spice
.include $ROOT/spice/rom_rowdec.spice
.include $ROOT/spice/rom_array.spice

Xpre A2 A3 A4 A5 REFL WDC TRIP PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF VDD VSS rom_predec
Xrow PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VDD VSS rom_rowdec
Xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLREF VSS rom_array

* bitline precharge, the bitlines float while a wordline is up
Xp0 BL0 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 BL1 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 BL2 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3 BL3 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4 BL4 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp5 BL5 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp6 BL6 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp7 BL7 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp8 BL8 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp9 BL9 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp10 BL10 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp11 BL11 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp12 BL12 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp13 BL13 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp14 BL14 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp15 BL15 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 2p 15n
.save v(VDD) v(WLEN_D) v(PA3) v(xrow.WLB15) v(WL0) v(WL1) v(WL3) v(WL12) v(WL14) v(WL15) v(WLREF)

.control
set num_threads=1
run
let missing = 0
meas tran vddv find v(VDD) at=1n
let vh = vddv*0.5
let v10 = vddv*0.1
let v90 = vddv*0.9

* row 15
let d_wl15 = -1
let d_wl15_off = -1
let rise_wl15 = -1
let fall_wl15 = -1
meas tran d_wl15 trig v(WLEN_D) val=$&vh rise=1 targ v(WL15) val=$&vh rise=1
meas tran d_wl15_off trig v(WLEN_D) val=$&vh fall=1 targ v(WL15) val=$&vh fall=1
meas tran rise_wl15 trig v(WL15) val=$&v10 rise=1 targ v(WL15) val=$&v90 rise=1
meas tran fall_wl15 trig v(WL15) val=$&v90 fall=1 targ v(WL15) val=$&v10 fall=1
* predecode line and row gate of row 15
let d_pb = -1
let rise_pb = -1
let fall_wlb = -1
meas tran d_pb trig v(WLEN_D) val=$&vh rise=1 targ v(PA3) val=$&vh rise=1
meas tran rise_pb trig v(PA3) val=$&v10 rise=1 targ v(PA3) val=$&v90 rise=1
meas tran fall_wlb trig v(xrow.WLB15) val=$&v90 fall=1 targ v(xrow.WLB15) val=$&v10 fall=1
* row 0
let d_wl0 = -1
let rise_wl0 = -1
meas tran d_wl0 trig v(WLEN_D) val=$&vh rise=2 targ v(WL0) val=$&vh rise=1
meas tran rise_wl0 trig v(WL0) val=$&v10 rise=1 targ v(WL0) val=$&v90 rise=1
* reference row
let d_wlref = -1
let d_wlref_off = -1
let rise_wlref = -1
meas tran d_wlref trig v(WLEN_D) val=$&vh rise=3 targ v(WLREF) val=$&vh rise=1
meas tran d_wlref_off trig v(WLEN_D) val=$&vh fall=3 targ v(WLREF) val=$&vh fall=1
meas tran rise_wlref trig v(WLREF) val=$&v10 rise=1 targ v(WLREF) val=$&v90 rise=1
* unselected wordlines, row 15's neighbours in PA and PB among them
meas tran m15_12 max v(WL12) from=1n to=5n
meas tran m15_14 max v(WL14) from=1n to=5n
meas tran m15_3 max v(WL3) from=1n to=5n
meas tran m15_r max v(WLREF) from=1n to=10n
meas tran m0_1 max v(WL1) from=6n to=10n
meas tran m0_15 max v(WL15) from=6n to=15n
meas tran mr_0 max v(WL0) from=11n to=15n
* worst unselected wordline
let wl_off_max = m15_12
if m15_14 > wl_off_max
  let wl_off_max = m15_14
end
if m15_3 > wl_off_max
  let wl_off_max = m15_3
end
if m15_r > wl_off_max
  let wl_off_max = m15_r
end
if m0_1 > wl_off_max
  let wl_off_max = m0_1
end
if m0_15 > wl_off_max
  let wl_off_max = m0_15
end
if mr_0 > wl_off_max
  let wl_off_max = mr_0
end

* missing measures
if d_wl15 < 0
  let missing = missing + 1
end
if d_wl15_off < 0
  let missing = missing + 1
end
if rise_wl15 < 0
  let missing = missing + 1
end
if fall_wl15 < 0
  let missing = missing + 1
end
if d_pb < 0
  let missing = missing + 1
end
if rise_pb < 0
  let missing = missing + 1
end
if fall_wlb < 0
  let missing = missing + 1
end
if d_wl0 < 0
  let missing = missing + 1
end
if rise_wl0 < 0
  let missing = missing + 1
end
if d_wlref < 0
  let missing = missing + 1
end
if d_wlref_off < 0
  let missing = missing + 1
end
if rise_wlref < 0
  let missing = missing + 1
end
* figures
let skew_ref_ps = (d_wlref - d_wl15)*1e12
let wl_delay_ps = d_wl15*1e12
let wl_delay_off_ps = d_wl15_off*1e12
let wl_rise_ps = rise_wl15*1e12
let wl_fall_ps = fall_wl15*1e12
let pb_delay_ps = d_pb*1e12
let pb_rise_ps = rise_pb*1e12
let wlb_fall_ps = fall_wlb*1e12
let wl0_delay_ps = d_wl0*1e12
let wl0_rise_ps = rise_wl0*1e12
let wlref_delay_ps = d_wlref*1e12
let wlref_delay_off_ps = d_wlref_off*1e12
let wlref_rise_ps = rise_wlref*1e12
let wl_off_max_mv = wl_off_max*1e3
echo meas_missing = $&missing
echo wl_delay_ps = $&wl_delay_ps
echo wl_rise_ps = $&wl_rise_ps
echo wl_fall_ps = $&wl_fall_ps
echo wl_delay_off_ps = $&wl_delay_off_ps
echo pa_delay_ps = $&pb_delay_ps
echo pa_rise_ps = $&pb_rise_ps
echo wlb_fall_ps = $&wlb_fall_ps
echo wl0_delay_ps = $&wl0_delay_ps
echo wl0_rise_ps = $&wl0_rise_ps
echo wlref_delay_ps = $&wlref_delay_ps
echo wlref_rise_ps = $&wlref_rise_ps
echo wlref_delay_off_ps = $&wlref_delay_off_ps
echo skew_ref_ps = $&skew_ref_ps
echo wl_off_max_mv = $&wl_off_max_mv
.endc
.end

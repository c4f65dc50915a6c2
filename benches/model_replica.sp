* model block: replica window at each code, detector trip and replica bitline capacitance
.param code=3 vhold=0 vstep=0 rhold=1e12
.csparam c_vdd_p={vdd}
.option method=gear klu
Vdd VDD 0 {vdd}
Vss VSS 0 0
* start high from 2 ns, from the macro's start gate, enabled
Vst STS 0 PWL(0 0 2n 0 2.05n {vdd})
Xbst VSS STS VSS VSS VDD VDD START sky130_fd_sc_hd__and2b_2
Vc0 C0 0 {vdd*(code - 2*floor(code/2))}
Vc1 C1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc2 C2 0 {vdd*floor(code/4)}
xtdec C0 C1 C2 EN0 EN1 EN2 EN3 EN4 EN5 EN6 VDD VSS rom_trimdec
xtim START EN0 EN1 EN2 EN3 EN4 EN5 EN6 PRE_N DONE WDC SAE RBL VDD VSS rom_timing
* RBL free (rhold 1 Tohm) or held by a source at vhold below the supply, stepped down by vstep
* at 4 ns
Rrbl RBL RBLS {rhold}
Vrbl RBLS 0 PWL(0 {vdd-vhold} 4n {vdd-vhold} 4.05n {vdd-vhold-vstep})
* loads as in the macro
CPRE PRE_N VSS 30f
CDONE DONE VSS 45f
CWDC WDC VSS 5f
CSAE SAE VSS 20f

.include $ROOT/spice/rom_trimdec.spice

.control
set num_threads=1
* vectors made before the first run stay visible after each reset
let vh = c_vdd_p/2
let v90 = 0.9*c_vdd_p
let v_trip = 0
let dstep = 0.04
let vtop = 0
let c_rbl = 0
let t_start_rl = 0
let t_start_trip = vector(8)
let c = 0
* trip level: RBL free at code 3, its level at the trip (the latch output less the detector
* copy's delay); the detector answers late to a fast line, so this is its level in a read
tran 5p 8n 0 20p
meas tran dxm max v(done)
if dxm lt vh
  echo model_replica: no trip
  quit 1
end
meas tran tst when v(start)=$&vh rise=1
meas tran tdn when v(done)=$&vh rise=1
meas tran tsb when v(xtim.startb)=$&vh fall=1
meas tran tdc when v(xtim.dc)=$&vh rise=1 from=$&tsb
let ttrip = tdn - (tdc - tsb)
meas tran vrt find v(rbl) at=$&ttrip
let v_trip = c_vdd_p - vrt
echo v_trip = $&v_trip
* start to code 3's first line at 90 %, as the path bench takes t_start_rl
meas tran trl when v(xtim.rl4)=$&v90 rise=1
let t_start_rl = trl - tst
echo t_start_rl_replica = $&t_start_rl
* capacitance at code 7: the charge of a 40 mV step, less the cells' current over it
let vtop = v_trip/2 - dstep/2
alterparam code = 7
alterparam rhold = 1
alterparam vhold = $&vtop
alterparam vstep = $&dstep
reset
tran 2p 5n 0 5p
meas tran ib avg i(vrbl) from=3.6n to=3.95n
meas tran ia avg i(vrbl) from=4.6n to=4.95n
meas tran qs integ i(vrbl) from=3.95n to=4.95n
let c_rbl = (qs - (ib + ia)/2*1e-9)/dstep
echo c_rbl = $&c_rbl
* each code's read: RBL free from the supply, the window from code 3's first line at 90 % to the
* trip, so that one t_start_rl serves every code whatever line the code starts with
alterparam rhold = 1e12
alterparam vhold = 0
alterparam vstep = 0
while c lt 8
  alterparam code = $&c
  reset
  tran 5p 8n 0 20p
  meas tran dxm max v(done)
  if dxm lt vh
    echo model_replica: no trip at code $&c
    quit 1
  end
  meas tran tst when v(start)=$&vh rise=1
  meas tran tdn when v(done)=$&vh rise=1
  meas tran tsb when v(xtim.startb)=$&vh fall=1
  meas tran tdc when v(xtim.dc)=$&vh rise=1 from=$&tsb
  let tw = tdn - (tdc - tsb) - tst - t_start_rl
  if tw le 0
    echo model_replica: the trip at code $&c comes before code 3's line is up
    quit 1
  end
  echo t_replica_c$&c = $&tw
  let c = c + 1
end
.endc
.end

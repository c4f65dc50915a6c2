* model block: replica current at each code, detector trip and replica bitline capacitance
.param code=3 vhold=0 vstep=0 ramp=0 rhold=1e12
.csparam c_vdd_p={vdd}
.option method=gear klu
Vdd VDD 0 {vdd}
Vss VSS 0 0
* start high from 2 ns, from an xor2_4 as in the macro
Vst STS 0 PWL(0 0 2n 0 2.05n {vdd})
Xbst STS VSS VSS VSS VDD VDD START sky130_fd_sc_hd__xor2_4
Vc0 C0 0 {vdd*(code - 2*floor(code/2))}
Vc1 C1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc2 C2 0 {vdd*floor(code/4)}
xtdec C0 C1 C2 EN0 EN1 EN2 EN3 EN4 EN5 EN6 VDD VSS rom_trimdec
xtim START EN0 EN1 EN2 EN3 EN4 EN5 EN6 PRE_N DONE WDC SAE RBL VDD VSS rom_timing
* RBL free (rhold 1 Tohm) or held by a source at vhold below the supply, stepped down by vstep
* at 4 ns, or ramped down by 1.2 V from 4 ns to 28 ns
Rrbl RBL RBLS {rhold}
Vrbl RBLS 0 PWL(0 {vdd-vhold} 4n {vdd-vhold} 4.05n {vdd-vhold-vstep} 28n {vdd-vhold-vstep-ramp*1.2})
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
let v_trip = 0
let v_static = 0
let vhalf = 0
let dstep = 0.04
let vtop = 0
let c_rbl = 0
let c = 0
let k = 0
let rsum = 0
let vk = 0
* trip level: RBL free at code 3, its level at the trip (the latch output less the detector
* copy's delay); the detector answers late to a fast line, so this is its level in a read
tran 5p 5n 0 20p
meas tran dxm max v(done)
if dxm lt vh
  echo model_replica: no trip
  quit 1
end
meas tran tdn when v(done)=$&vh rise=1
meas tran tsb when v(xtim.startb)=$&vh fall=1
meas tran tdc when v(xtim.dc)=$&vh rise=1 from=$&tsb
let ttrip = tdn - (tdc - tsb)
meas tran vrt find v(rbl) at=$&ttrip
let v_trip = c_vdd_p - vrt
echo v_trip = $&v_trip
* the detector's static threshold: RBL held and ramped down at 50 mV/ns
alterparam rhold = 1
alterparam ramp = 1
reset
tran 5p 29n 0 20p
meas tran dxm max v(done)
if dxm lt vh
  echo model_replica: no trip on the ramp
  quit 1
end
meas tran tdn when v(done)=$&vh rise=1
meas tran tsb when v(xtim.startb)=$&vh fall=1
meas tran tdc when v(xtim.dc)=$&vh rise=1 from=$&tsb
let ttrip = tdn - (tdc - tsb)
meas tran vrt find v(rbl) at=$&ttrip
let v_static = c_vdd_p - vrt
echo v_static = $&v_static
alterparam ramp = 0
* current at each code with the lines on for 1 ns: the discharge's mean, 1/I averaged over four
* levels of RBL between the supply and the static threshold (held lower, the detector trips)
while c lt 8
  alterparam code = $&c
  let rsum = 0
  let k = 0
  while k lt 4
    let vk = (k + 0.5)*0.95*v_static/4
    alterparam vhold = $&vk
    reset
    tran 5p 3.6n 0 20p
    meas tran dx max v(done) from=2n to=3.6n
    if dx gt vh
      echo model_replica: a trip with RBL held above it
      quit 1
    end
    meas tran iav avg i(vrbl) from=3.1n to=3.5n
    let rsum = rsum - 1/iav
    let k = k + 1
  end
  let irep = 4/rsum
  echo i_rep$&c = $&irep
  let c = c + 1
end
let vhalf = v_trip/2
* capacitance at code 7: the charge of a 40 mV step, less the cells' current over it
let vtop = vhalf - dstep/2
alterparam code = 7
alterparam vhold = $&vtop
alterparam vstep = $&dstep
reset
tran 2p 5n 0 5p
meas tran ib avg i(vrbl) from=3.6n to=3.95n
meas tran ia avg i(vrbl) from=4.6n to=4.95n
meas tran qs integ i(vrbl) from=3.95n to=4.95n
let c_rbl = (qs - (ib + ia)/2*1e-9)/dstep
echo c_rbl = $&c_rbl
.endc
.end

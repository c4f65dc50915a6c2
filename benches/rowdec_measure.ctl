* reads 2 to 7 are measured; a read whose wordline, trip, delayed start or row decode is missing
* stops the bench, since a failed measure keeps its old value
* setup: the delayed start's fall less the later of the selected pa decode's fall and the
* selected pb line's 90 % rise, the time by which the row is ready before the wordline starts
.control
set num_threads=1
save v(START) v(WDC) v(TRIP) v(xpd.PA0_N) v(xpd.PA1_N) v(xpd.PA2_N) v(xpd.PA3_N) v(xpd.PAR_N)
+ v(PB0) v(PB1) v(PB2) v(PB3) v(PBREF)
+ v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11)
+ v(WL12) v(WL13) v(WL14) v(WL15) v(WLREF)
tran 5p 85n 0 50p
let vd = c_vdd_p
let vh = vd/2
let v10 = vd/10
let v90 = 0.9*vd
* row of each read, 16 for the reference row
let rows = vector(8)
let rows[0] = 15
let rows[1] = 0
let rows[2] = 16
let rows[3] = 5
let rows[4] = 16
let rows[5] = 15
let rows[6] = 10
let rows[7] = 0
let rise_max = 0
let fall_max = 0
let on_ref = 0
let on_data = 0
let off_max = 0
let start_max = 0
let setup_min = 1e6
let off_wl_max = 0
let n = 2
while n lt 8
  let t0 = 5n + n*10n
  let t1 = t0 + 10n
  let r = rows[n]
  let pa = floor(r/4)
  let pb = r - 4*pa
  let tp = t0 - 10n
  if r eq 16
    meas tran wx max v(WLREF) from=$&t0 to=$&t1
  else
    meas tran wx max v(WL$&r) from=$&t0 to=$&t1
  end
  meas tran dx max v(TRIP) from=$&t0 to=$&t1
  meas tran sx min v(WDC) from=$&t0 to=$&t1
  let ok = (wx gt vh) * (dx gt vh) * (sx lt vh)
  if ok lt 1
    echo rowdec_incomplete: read $&n lacks the wordline pulse or the trip or the delayed start
    quit 1
  end
  foreach e tst twdc ttrip twl twlf tr10 tr90 tf90 tf10 tpa tpb
    let $e = -1
  end
  meas tran tst when v(START)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran twdc when v(WDC)=$&vh fall=1 from=$&t0 to=$&t1
  meas tran ttrip when v(TRIP)=$&vh rise=1 from=$&t0 to=$&t1
  if r eq 16
    meas tran twl when v(WLREF)=$&vh rise=1 from=$&t0 to=$&t1
    meas tran twlf when v(WLREF)=$&vh fall=1 from=$&twl to=$&t1
    meas tran tr10 when v(WLREF)=$&v10 rise=1 from=$&t0 to=$&t1
    meas tran tr90 when v(WLREF)=$&v90 rise=1 from=$&t0 to=$&t1
    meas tran tf90 when v(WLREF)=$&v90 fall=1 from=$&tr90 to=$&t1
    meas tran tf10 when v(WLREF)=$&v10 fall=1 from=$&tr90 to=$&t1
    meas tran tpa when v(xpd.PAR_N)=$&vh fall=1 from=$&t0 to=$&twdc
    meas tran tpb when v(PBREF)=$&v90 rise=1 from=$&tp to=$&twdc
  else
    meas tran twl when v(WL$&r)=$&vh rise=1 from=$&t0 to=$&t1
    meas tran twlf when v(WL$&r)=$&vh fall=1 from=$&twl to=$&t1
    meas tran tr10 when v(WL$&r)=$&v10 rise=1 from=$&t0 to=$&t1
    meas tran tr90 when v(WL$&r)=$&v90 rise=1 from=$&t0 to=$&t1
    meas tran tf90 when v(WL$&r)=$&v90 fall=1 from=$&tr90 to=$&t1
    meas tran tf10 when v(WL$&r)=$&v10 fall=1 from=$&tr90 to=$&t1
    if pa eq 0
      meas tran tpa when v(xpd.PA0_N)=$&vh fall=1 from=$&t0 to=$&twdc
    end
    if pa eq 1
      meas tran tpa when v(xpd.PA1_N)=$&vh fall=1 from=$&t0 to=$&twdc
    end
    if pa eq 2
      meas tran tpa when v(xpd.PA2_N)=$&vh fall=1 from=$&t0 to=$&twdc
    end
    if pa eq 3
      meas tran tpa when v(xpd.PA3_N)=$&vh fall=1 from=$&t0 to=$&twdc
    end
    meas tran tpb when v(PB$&pb)=$&v90 rise=1 from=$&tp to=$&twdc
  end
  let found = (tst gt 0)*(twdc gt 0)*(ttrip gt 0)*(twl gt 0)*(twlf gt 0)*(tr10 gt 0)*(tr90 gt 0)
  let found = found*(tf90 gt 0)*(tf10 gt 0)*(tpa gt 0)*(tpb gt 0)
  if found lt 1
    echo rowdec_incomplete: read $&n misses an edge
    quit 1
  end
  let rise = 1e12*(tr90 - tr10)
  let fall = 1e12*(tf10 - tf90)
  let on = 1e12*(twl - twdc)
  let off = 1e12*(twlf - ttrip)
  let stwl = 1e12*(twl - tst)
  let tready = tpa
  if tpb gt tready
    let tready = tpb
  end
  let setup = 1e12*(twdc - tready)
  echo wl_rise_ps_r$&n = $&rise
  echo wl_fall_ps_r$&n = $&fall
  echo wdc_to_wl_ps_r$&n = $&on
  echo trip_to_wl_fall_ps_r$&n = $&off
  echo start_to_wl_ps_r$&n = $&stwl
  echo setup_ps_r$&n = $&setup
  if rise gt rise_max
    let rise_max = rise
  end
  if fall gt fall_max
    let fall_max = fall
  end
  if off gt off_max
    let off_max = off
  end
  if stwl gt start_max
    let start_max = stwl
  end
  if setup lt setup_min
    let setup_min = setup
  end
  if r eq 16
    let on_ref = on
  else
    if on gt on_data
      let on_data = on
    end
  end
  * unselected wordlines in this read
  let k = 0
  while k lt 17
    if k ne r
      if k eq 16
        meas tran wo max v(WLREF) from=$&t0 to=$&t1
      else
        meas tran wo max v(WL$&k) from=$&t0 to=$&t1
      end
      if wo gt off_wl_max
        let off_wl_max = wo
      end
    end
    let k = k + 1
  end
  let n = n + 1
end
let skew = on_data - on_ref
let wl_off_max_mv = 1000*off_wl_max
echo wl_rise_max_ps = $&rise_max
echo wl_fall_max_ps = $&fall_max
echo trip_to_wl_fall_max_ps = $&off_max
echo start_to_wl_max_ps = $&start_max
echo wdc_to_wl_ref_ps = $&on_ref
echo wdc_to_wl_data_max_ps = $&on_data
echo data_against_ref_ps = $&skew
echo setup_min_ps = $&setup_min
echo wl_off_max_mv = $&wl_off_max_mv
.endc

# Model replica window short by a third

Seen: the first model bench at tt took the replica current with RBL held half way to a trip level
found on a slow ramp (50 mV/ns, RBL 0.88 V below the supply) and started the discharge at the
group line's 50 % point. The model's replica window at code 3 was 280 ps; the path bench
(`benches/model_path.sp`, the same rom_timing in its macro loads) measured 522 ps from the
line's 50 % point to the trip.

Cause: two parts of the read that the equation left out. In the path bench RBL leaves the supply
only when the group line is near its top, about 100 ps after its 50 % point, because the long
replica cells conduct little at half gate. And the detector answers late to a line falling at
3 mV/ps: at the trip (DONE less the detector copy's delay) RBL is at 0.74 V, 180 mV below the
static threshold. The cells' current is flat over RBL's range (within 1 % between 1.69 and
1.03 V), so the held level was not the cause.

Fix: `benches/model_replica.sp` takes v_trip as RBL's drop at the trip of a free discharge at
code 3, and the current at each code as the mean of 1/I over four held levels between the
supply and the static threshold (held lower, the detector trips). The path bench times the
replica from the first line's 90 % point. The model's window at code 3 is now 367 ps against
421 ps in the path bench, and the model's access is within 2.7-5.8 % of the macro's at every
corner (model bench, extracted rom_sa and rom_timing).

# rom_sa: offset sigma 7 mV with a 3 um2 pair and a small cross pair

Seen: sa_offset, 30 samples at tt, with the line capacitor on each bitline: sigma 7.2 mV (6.98
mV once the RL twins were exact). Sizes were pair 3.0/1.0, cross NMOS 1.2/0.35, cross PMOS
0.84/0.15, tail 1.0/0.15. The budget is 5 mV.

Cause: three parts add. Each was found by a scratch run with mismatch switched off in one group
of devices, and by the offset shift for a 30 mV gate step on one device of each pair.
- The cross NMOS. A tenth of a micron of L costs more than Pelgrom's law says: 40 devices of each
  size gave a pair sigma of 11.4 mV at 1.2/0.35 (7.4 mV um), 5.2 mV at 2.0/0.5 and 2.8 mV at
  3.0/1.0 (4.9 mV um). About half of the cross pair's offset reaches the input.
- The input pair, 0.85 of its own offset (2.4 mV at 3 um2).
- The selected mux device and its twin on RL: 2.7 mV, with no mismatch in the SA at all. The
  kick at SAE is refilled from the bitline through the mux device, so its on-resistance decides
  how fast each input recovers while the latch integrates.

Tried, 30 samples at tt unless noted:

| pair | cross NMOS | cross PMOS | sigma, mV | 30 mV at ss_cold, ns | energy at tt, fJ |
|---|---|---|---|---|---|
| 3.0/1.0 | 1.2/0.35 | 0.84/0.15 | 6.98 | 0.83 | 149 |
| 3.0/1.0 | 2.0/0.5 | 0.84/0.15 | 6.12 | 1.1 | 171 |
| 4.0/1.0 | 3.0/0.5 | 1.0/0.3 | 4.74 (signoff) | 1.1 | 215 |

A pair of W/L 12 (6.0/0.5, same area) lowered only the mux share (sensitivity about halved) and
left the cross NMOS share as it was.

Fix: pair 4.0/1.0, cross NMOS 3.0/0.5, cross PMOS 1.0/0.3. The SA's own share is now about
4 mV and the mux share 2.7 mV. A 2.0 um mux device would cut the mux share to about 1.2 mV,
but it changes every line's capacitance and the column select's load, so it is left for the
read window's next pass.

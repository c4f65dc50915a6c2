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

| pair | cross NMOS | cross PMOS | sigma, mV | 20 mV at ss_cold, ns | energy at tt, fJ |
|---|---|---|---|---|---|
| 3.0/1.0 | 1.2/0.35 | 0.84/0.15 | 6.98 | 0.83 | 149 |
| 3.0/1.0 | 2.0/0.5 | 0.84/0.15 | 6.12 | 1.11 | 171 |
| 4.0/1.0 | 3.0/0.5 | 1.0/0.3 | 4.79 | 1.29 | 215 |

A pair of W/L 12 (6.0/0.5, the same area) passed 0.46 of the cross NMOS offset to the input,
against 0.44 for the 3.0/1.0 pair, so it was not run with mismatch.

Fix, partial: pair 4.0/1.0, cross NMOS 3.0/0.5, cross PMOS 1.0/0.3, the largest pair that the
area budget allows. sa_offset, 30 samples a corner, gives sigma 4.73 mV at tt, 5.11 at ss_cold,
5.26 at ff_hot, 5.56 at sf and 4.86 at fs, with means of -0.11 to -0.69 mV. At sf the mux
device passes 0.20 of its offset to the input (0.11 at tt) and is the largest single share,
about 3 mV. A 2.0 um mux device should about halve that share (lower resistance and a smaller offset), but it raised C(SL + BL) by 10% (47.9 to
52.9 fF at sf), which moves the read window and the replica's ratio to the bitline, so it was
not taken here. The SA resolves 26 mV in 1.10 ns at ss_cold, against 0.83 ns for 20 mV with
the first cut's sizes, so a larger cross pair is no longer free either.

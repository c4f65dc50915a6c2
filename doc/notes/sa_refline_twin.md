# rom_refline as first planned: 7-10 mV of mean SA offset and a 46 mV kick difference

Seen (benches/sa_offset.sp, tt, no mismatch, first SA cut):
- RL = rom_refline (always-on mux twin, three static off-mux junctions, 17 off cells, a
  rom_pre junction) + rom_rlpre (0.84 um PMOS from VREF), SL's bitline with its own rom_pre:
  offset_mv = +7.2 without the rom_pre junction on the dummy line, +9.5 with it; removing one
  off-mux junction from RL moved it to -2.5 mV.
- Before SAE, with SL precharged to VDD, SL rose 85 mV at the read start (PRE_N and the three
  unselected MUX_N turning off) and RL only 37 mV: 46-48 mV of SL - RL that no threshold
  accounts for.

Cause: the SA's NMOS pair kicks both lines down ~0.6 V common mode at SAE (its gates are as
large as the ~20 fF lines). The part of each line on the SA side of the mux device takes the
kick first; 1 fF of imbalance there (one junction) gives ~12 mV of mean offset. RL's precharge
device sat on the SA side, SL's on the far side, and RL had static junctions where SL has
devices that switch at the read start.

Fix: exact twins on both sides of the mux device.
- rom_precharge puts rom_pre on each SL (not on the bitlines); the all-on mux restores the
  bitlines (1.2 mV left after 4 ns at ss_cold, 2 mV allowed).
- rom_rlpre holds the twin of that device (0.84 um) and the twins of the three unselected
  mux devices (1.0 um each), all gated by PRE_N from VREF, so they load RL like their
  originals load SL and turn off at the read start like them.
- rom_refline keeps the always-on mux twin, 17 off cells and the wire estimates.
Result (final SA): mean offset -0.96..-0.28 mV with no mismatch over the corners,
-1.05..-0.12 mV over 30 samples a corner; C(RL)/C(SL) 0.994-0.999; the read-start kick
difference fell to 3-27 mV (SL above RL, largest at 1.98 V, 125 C). That difference is not SA
offset (the bench reads SL - RL just before SAE): it adds to the stored-0 threshold
(0.1 VDD + 3..27 mV) and to the stored-1 signal. It stays open: the twins switch from VREF
while SL's devices switch from VDD, so they carry less channel charge at high supply.

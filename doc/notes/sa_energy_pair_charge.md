# rom_sa: a 3 um2 input pair costs more energy than the budget allows

Seen: the StrongARM latch with a 3.0/1.0 um pair, a 1.0/0.15 tail and near-minimum latch devices
takes 149 fJ a read from its supply at tt when DOUT toggles every read, and 113 fJ when DOUT
holds (scratch bench, 47 fF lines, +-30 mV). Four SAs take 0.59 pJ, against a budget of
0.25 pJ. The old 12/0.4 pair took 298 fJ on the same bench.

Cause: each read the pair goes from cut-off to full inversion with its gate near 1.2-1.6 V. The
channel charge, about 2 Cox W L (Vg - Vt), is returned from VDD through the reset devices at
the end of the read. For 2 x 3 um2 this costs 60-80 fJ. That is more than the whole 62 fJ
share of one SA, before the latch nodes, the inverters and the DOUT load (about 20 fJ when
DOUT toggles).

Tried:
- Tail capacitor in place of the tail's VSS (the pair stops near threshold). With 18-76 fF
  the latch resolved 30 mV in 0.83-2.5 ns at tt (106-91 fJ), and with 18 fF it did not
  resolve at all.
- Pair sources at VSS under a PMOS-clocked latch, so the pair stays inverted. A 3/1 pair sat
  in deep triode (DP at 10 mV) and the latch decided the same way for +30 and -30 mV. With a
  weak 0.6/5 pair it took 650-820 ps at tt and did not resolve at ss_cold.

Fix: none yet. The kept design is the plain StrongARM at 3 um2. Meeting 0.25 pJ needs a
pair of about 1 um2, which breaks the offset budget, or a preamplifier whose pair does not
reach full inversion, for example a dynamic preamplifier with a tail capacitor driving a
separate latch.

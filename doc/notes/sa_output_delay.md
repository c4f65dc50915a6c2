# rom_sa: SAE to DOUT grew by 180 ps on the drawn cell

Seen: in the macro at tt, SAE (50 %) to the last DOUT bit (50 %) was 0.566 ns on the schematic
and 0.750 ns on the extracted cell, and the access time was 2.83 ns against 2.5 ns. A scratch
deck with the cell alone (SL and RL 150 mV apart at 0.9 VDD, SAE through a buf_4, DOUT on a
dfxtp_1 D pin and 5 fF) split the time as follows, in ps:

| extracted cell | regeneration | inverter | nor to qb | dout | total |
|---|---|---|---|---|---|
| tt, DOUT rising | 356 | 152 | 68 | 151 | 726 |
| tt, DOUT falling | 349 | 166 | - | 118 | 633 |
| ss_cold, DOUT rising | 418 | 264 | 103 | 257 | 1042 |
| ss_cold, DOUT falling | 416 | 290 | - | 171 | 877 |

The schematic read 576 and 506 ps at tt. Regeneration runs to OUTN or OUTP at 50 %. Inverter
runs from there to SN or RN at 50 %, then QB, then DOUT.

Cause: the output path was minimum size after the decision. The inverters' 0.42 pmos raised SN
and RN, and 0.42 nmos pulled QB and DOUT down. The 1.0 pmos stack raised DOUT, and the rising
edge passes through three stages. The layout's wiring (about 2.3 fF on DOUT, 0.4 fF from DOUT to
QB, and 0.16 fF from OUTN to SN and from OUTP to RN) slowed each stage by a further 20 to 40 %.

Fix: inverter pmos 2.5 (nmos 0.42), DOUT stack 2.5, and the RN and SN pull-downs (M17, M21) 1.0.
SN's pmos (M19) is 2.5 like RN's (M15), so that SN and RN carry equal loads. With M19 left at
0.42, the offset at fs with no mismatch moved from -0.18 to +0.54 mV. In the layout the p row
is centred 0.75 um lower, so the stack's top pads stay under its internal node's strap. The rows
below move down 1.8 um, and the cell is 241.6 um2 (it was 223.0).

| extracted cell | regeneration | inverter | nor to qb | dout | total |
|---|---|---|---|---|---|
| tt, DOUT rising | 368 | 85 | 45 | 75 | 573 |
| tt, DOUT falling | 361 | 84 | - | 68 | 514 |
| ss_cold, DOUT rising | 423 | 179 | 56 | 123 | 781 |
| ss_cold, DOUT falling | 422 | 180 | - | 83 | 686 |

The schematic reads 462 ps at tt. The new inverters trip at 0.53 VDD (0.46 before). The loser's
dip stays at 0.65 VDD (tt) and 0.68 VDD (ss_cold), and RN rises by at most 32 mV in a read.

Offset, from a copy of sa_offset with a 10 ps maximum step, no mismatch:
- Range ±60 mV: tt -0.32 mV before and -0.55 after; fs -0.18 before and -0.41 after.
  Over that range the bench resolves 0.23 mV.
- Range 20 mV at tt (0.04 mV steps): -0.354 mV before and -0.429 after.
- A 20 mV shift on the gate of RN's inverter pmos moves the offset by +0.12 mV before and
  +0.52 mV after. The kit's sigma-Vt is 7.4 mV for that 2.5/0.15 pmos, so each such pmos adds
  about 0.19 mV (0.11 before). That raises a 4.49 mV sigma by less than 0.01 mV.
- A 50 mV shift on the inverter nmos moves the offset by +0.08 mV, both before and after.

The 30-sample runs (`signoff sim ... sa_offset --samples 30`) gave these figures:

| corner | mean after | sigma after | sigma before |
|---|---|---|---|
| tt | -2.30 mV | 4.96 mV | 4.49 mV |
| ss_cold | -1.01 mV | 4.58 mV | 5.26 mV |
| sf | -0.62 mV | 4.95 mV | 5.69 mV |
| fs | -2.50 mV | 5.73 mV | 4.56 mV |

These runs don't compare sample by sample. Magic numbers the extracted devices afresh, so every
device, the input pair included, gets another draw. Across the 30 samples at tt, the offsets
differ from the old ones by 7.3 mV rms. Scaling only the output devices back to their old
widths in the same fs decks also moved each sample by 8.8 mV rms. So a width change re-draws
the devices too, and this check can't separate the design from the draw. A 30-sample mean
carries about 0.8 mV of sampling error, and a sigma about 0.6 mV. On this draw the mean at tt
and fs and the sigma at fs miss the budget: open.

# Energy per read stays above 1.5 pJ

Row energy_tt asks for at most 1.5 pJ a read at tt (1.8 V, 27 C, 100 MHz), divider current
included. The plan's energy table (wander-rom architecture, "Energy") splits a read into parts
whose budgets add up to about 2.0 pJ, the floor that the margin, spread and slope rows leave, so
the row is out of reach in this architecture by analysis (design review G3-G5). The split is a
bench of the sign-off (`benches/energy_split.sp`, rows energy_sa to energy_divider at tt), which
feeds every block from its own supply beside a single-supply twin and reads reference word 0 and
data word 21 in turn at trim code 3.

## Cuts before the table

These cuts were made for the read window, the offset and the access time, not for energy, so they
do not count as attempts at this row.

| cut | what changed | energy a read (pJ) |
|---|---|---|
| first cut | cell 0.42/0.5, SA pair 12/0.4 um, gate-path read window | 3.56 (macro bench, schematic) |
| read window rebuilt | cell 0.42/1.5 with bitline capacitors, SA pair 3.0/1.0, quarter-size copies in rom_timing (commit ec078c7) | 3.38 (split, schematic) |
| offset and access | SA pair 4.0/1.0, wordline driver p 8, PB gate p 3, row gate p 4 | 4.07 (split, schematic) |
| drawn core | rom_sa and rom_timing drawn and extracted (commit 9104e8a) | 5.47 (split, extracted) |

## Attempt 1: the blocks that are not drawn, aimed at the table

The latches, the decode, the column select, the precharge and the divider were rebuilt against
their budgets; rom_sa and rom_timing were left as drawn. Energy split at tt in the sign-off run of
signoff/wander_rom.toml, rom_sa and rom_timing extracted, the other blocks on their schematics, in
pJ a read:

| part | drawn core (9104e8a) | attempt 1 | budget | what changed |
|---|---|---|---|---|
| four SAs and output latches | 1.305 | 1.310 | 0.65 | nothing (drawn) |
| rom_timing with the trim decode | 2.247 | 2.187 | 0.60 | nothing (drawn); PRE_N, DONE and WDC carry smaller gates |
| latches and START | 0.546 | 0.284 | 0.13 | dlxtn latches open while CLK is low for A, CEN_N and REF, START from one and2b_2, TRIM not latched |
| rom_predec | 0.515 | 0.228 | 0.10 | each pa and pb line swings once a read (doc/notes/predec_lines_in_precharge.md, pin_setup_slow_pb.md) |
| rom_rowdec and wordline | 0.322 | 0.340 | 0.25 | driver 11.5/4.5 um for a 150 ps rise behind the real delayed start (doc/notes/decode_energy.md) |
| precharge and lines | 0.235 | 0.270 | 0.21 | a 0.6 um device on every line, PRE and the kick-cancel dummies (doc/notes/line_energy.md) |
| column select and mux | 0.169 | 0.049 | 0.05 | MUX_N switches only when the column changes |
| divider | 0.134 | 0.027 | 0.03 | 1.47 uA through ten res_high_po units |
| total | 5.473 | 4.695 | 2.02 | |

The split's branches add up to the single-supply twin within 2e-5 %, and every measured read is
right. The column select and the divider meet their budgets. The others stay above them:

- Latches and START: the eight kit latches' clock inverters switch every cycle, and in the split
  three address bits and REF change every read; START now drives five pa decode inputs as well as
  rom_timing. An and2b_4 for START was 11 ps faster at tt and took 0.02 pJ more.
- rom_predec: the pb line carries four row gates' 5.5 um pfets, which end the wordline within the
  trip-to-fall time, and the pa line four 1.6 um nfets; the budget is 31 fF of full swing a read.
- rom_rowdec: one wordline of 17 gates of 0.42/1.5 um holds 66.7 fF, 0.216 pJ a read before any
  driver, and the driver that meets the 150 ps rise adds the rest.
- Precharge: the charge that each stored-0 cell pulls in its window is 0.235 pJ of it at code 3,
  whatever the precharge devices are.

The macro bench at tt, which reads the 64 words in order at the search's code (4), takes 4.95 pJ
a read (macro, tt, extracted). rom_sa and rom_timing, 3.50 pJ of the split against 1.25 pJ of
budget, are the next attempts.

# Energy per read stays above 1.5 pJ

Row energy_tt asks for at most 1.5 pJ a read at tt (1.8 V, 27 C, 100 MHz), divider current
included. Three cuts were measured, each with the macro bench at tt on the schematic netlist
and, for the last two, with `make energy-split` (doc/notes/energy_split.md), which places every
part of a read on its own supply branch.

| attempt | what changed | energy a read (pJ) |
|---|---|---|
| 1 | first cut: cell 0.42/0.5, SA pair 12/0.4 um, gate-path read window | 3.56 (macro bench) |
| 2 | read window rebuilt on the replica: cell 0.42/1.5 with bitline capacitors, SA pair 3.0/1.0, quarter-size copies in rom_timing (commit ec078c7) | 3.40 (macro bench), 3.38 (split) |
| 3 | SA pair 4.0/1.0 with a 3.0/0.5 cross pair for the offset budget, wordline driver p 8 for a 150 ps rise, PB gate p 3 and row gate p 4 so that a new row and the wordline's end are on time | 4.07 (split) |

The split of attempt 3 is, in pJ: rom_timing 1.42, rom_predec 0.49, rom_rowdec with the
wordline 0.31, four SAs 0.90, flops and latches 0.44, precharge and lines 0.20, column select
and mux 0.17, divider 0.15.

The limit is out of reach with this architecture and the other rows. A stored-0 slope of at
most 1.2 mV/ps at ff_hot needs the 1.5 um cell, whose 17 gates make the wordline about 97 fF
(0.31 pJ). Four StrongARM latches whose pairs meet the 5 mV offset budget spend at least about
0.13 pJ each on the pair's channel charge (doc/notes/sa_energy_pair_charge.md). The kit flops
and latches take 0.44 pJ, and the lines and divider 0.35 pJ. These parts alone come to about
1.6 pJ before the decoder and the timing path, whose copies, replica lines and RBL are what make
the read window track the cells. Row energy_tt stays on signoff/pending with its best figure,
3.38 pJ (attempt 2), and the present figure of attempt 3.

# Energy per read split by supply branch

The macro takes 3.38 pJ a read at tt against the limit of 1.5 pJ and the plan's budget of
1.33 pJ. Every part but the precharge is over its budget, and the timing path alone takes 1.19 pJ.

`benches/energy_split.sp` wires the macro's blocks as `spice/rom_macro.spice` does, but feeds
each block from a supply source of its own. A single-supply `rom_macro` stands beside it in the
same deck, driven by the same sources through buffers of its own. Both copies read reference
word 0 (1010) and data word 21 (1100, row 5) in turn at trim code 3, with the clock at 100 MHz.
Reads 10 to 15 are measured, because the dummy lines settle on VREF for about 80 ns after the
supply ramp, and in a trial run reads 4 and 5 read 1111. All 24 bits of the measured reads are
right in both copies. The figures come from `make energy-split`: the bench at tt (1.8 V, 27 C),
schematic netlists, on the tree of commit ec078c7. The run takes 331 s.

| part | branches | energy (pJ) | budget (pJ) | first cut (pJ) | against budget |
|---|---|---|---|---|---|
| four SAs and output latches | rom_sa 0 to 3: 0.145, 0.167, 0.167, 0.144 | 0.624 | 0.25 | 0.80 | over by 0.37 |
| rom_timing: copies, group lines, detector, RBL | rom_timing 1.190, rom_trimdec 0.000 | 1.190 | 0.23 | 0.78 | over by 0.96 |
| precharge: lines restored | rom_precharge | 0.166 | 0.18 | 0.24 | within |
| decode and wordline | rom_predec 0.375, rom_rowdec with the array's gates 0.276 | 0.652 | 0.30 | 0.14 | over by 0.35 |
| column select and mux | rom_colsel and rom_colmux | 0.169 | 0.08 | 0.12 | over by 0.09 |
| divider and VREF | rom_vref 0.144, rom_refline 0.000 | 0.144 | 0.09 | 0.13 | over by 0.05 |
| flops and latches | 7 dfxtp, 5 dlxtn, inv, 2 xor2 | 0.435 | 0.20 | 0.30 | over by 0.24 |
| unplaced | sum less the single-supply twin | 0.000 | 0 | 0.86 | |
| total | | 3.379 | 1.33 | 3.56 | over by 2.05 |

The branches add up to 3.3794 pJ and the single-supply twin takes 3.3794 pJ, so nothing is
unplaced. A reference read takes 3.285 pJ and a data read 3.474 pJ. The difference lies mostly
in the flops and latches (0.381 and 0.489 pJ) and rom_predec (0.329 and 0.422 pJ). The three
address bits that differ between the two words rise into each data read and fall into each
reference read, and a rising node draws its charge from the supply. The average of the two
reads stands for a read in which half of the changing nodes rise. rom_trimdec and rom_refline
take no energy a read, since the code is fixed and the dummy line's supply only biases the well
of its mux device.

The first cut's split was taken by block supply in one ladder read on an earlier cut. Against
it, the sense amplifiers have come down from 0.80 to 0.62 pJ and the precharge from 0.24 to
0.17 pJ. The timing path has grown from 0.78 to 1.19 pJ and the decode from 0.14 to 0.65 pJ.
Both grew with the read window rebuild of commit 52c9102, which added a quarter-size copy of the
wordline-off path, PA and PB gates timed by the delayed start and DONE, and cells of 1.5 um
length (0.5 um before) on every wordline.

Fix: none yet. The largest gaps are the timing path (0.96 pJ over) and the decode (0.35 pJ
over), then the sense amplifiers (0.37 pJ over, doc/notes/sa_energy_pair_charge.md) and the
flops and latches (0.24 pJ over). Row energy_tt stays on signoff/pending.

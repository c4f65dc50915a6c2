# Energy per read is about twice the limit

The macro bench on the schematic gives 3.6 pJ per read at tt against a limit of 1.5 pJ, and an
earlier cut gave 2.7 pJ. In one ladder read at tt on that earlier cut, the macro's supply split
by block as follows.

| block | energy (pJ) |
|---|---|
| four sense amplifiers | 0.80 |
| rom_timing | 0.78 |
| flops and latches | about 0.3 |
| rom_precharge | 0.24 |
| rom_rowdec | 0.14 |
| rom_vref | 0.13 |
| rom_colsel | 0.12 |

The sense amplifiers' input pair is 12/0.4 um for 3 mV of offset sigma, and every internal node
of the StrongARM swings rail to rail in each read. The timing path has grown copy chains, the
data wordline's delayed start and the SAE delay, each of them a PB stage and a row gate with a
wordline driver, and it uses 4/2 um AND drivers. The replica bitline discharges to ground in
each read. The data wordline stays on a few hundred ps after SAE, so every stored-0 bitline
falls far below what the sense amplifier needs.

The planned fix is longer and narrower SA input devices of the same area with less drain and
gate charge, smaller drivers where the load is one gate, an earlier end of the data wordline,
and the SAE copy on lighter gates. Row energy_tt stays on signoff/pending until then.

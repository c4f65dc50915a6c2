# Energy per read is about twice the limit

**Seen.** Macro bench, schematic: 3.6 pJ per read at tt (limit 1.5 pJ); 2.7 pJ in an earlier
cut. A split of the macro's supply by block in one ladder read at tt (earlier cut, 2.7 pJ in
all): the four sense amplifiers 0.80 pJ, rom_timing 0.78, rom_precharge 0.24, rom_rowdec 0.14,
rom_colsel 0.12, rom_vref 0.13, flops and latches ~0.3.

**Cause.** The sense amplifiers' input pair is 12/0.4 um for 3 mV of offset sigma, and every
internal node of the StrongARM swings rail to rail each read. The timing path has grown copy
chains (the data wordline's delayed start, the SAE delay, each a PB stage and a row gate with
a wordline driver) and 4/2 um AND drivers; the replica bitline discharges to ground each read.
The data wordline stays on a few hundred ps after SAE, so every stored-0 bitline falls far
below what the sense amplifier needs.

**Next.** Longer, narrower SA input devices (same area, less drain and gate charge), smaller
drivers where the load is one gate, an earlier end of the data wordline, and the SAE copy on
lighter gates. Row energy_tt is on signoff/pending.

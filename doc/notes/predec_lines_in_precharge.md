# Predecode lines that swung in precharge once the latches opened while CLK is low

Seen: the energy split bench at tt (rom_sa and rom_timing extracted, the row blocks on their
schematics, the tree of commit 19755f9) with the pa and pb lines saved. In the precharge after a
reference read, PA1 rose at 130.79 ns and fell again at 131.27 ns, a full swing of 0.5 ns before
the data read that needed it, and after a data read PAR did the same from 140.78 to 141.28 ns.
PA0 rose to 0.85 V as A4 and REFL changed in turn. In reference reads PB0, the pb line of the
address, swung beside PBREF. rom_predec took 0.437 pJ a read (0.353 in reference reads, 0.521 in
data reads) and rom_rowdec 0.338 pJ (0.397 and 0.280).

Cause: the address and REF latches pass the next read's inputs 0.19 to 0.32 ns after CLK falls,
but WDC, the delayed start that gated the pa lines, rises 0.73 ns after START falls. The next
row's pa line therefore rose in precharge, fell when WDC rose and rose again at the read's
delayed start. The pb decode did not take REF. Counted from rising clock edge to rising clock
edge, each line still crossed half supply only twice a read, because the pulse in precharge and
the read's own rise fell into different counts.

Fix: START is an input of every pa decode NAND, so every pa line stays low from START's fall to
the next read, and START falls before the latches open. A5 reaches the data pa decode through
two NAND2 with REFL_N, and the pb decode takes REFL_N, so only PAR and PBREF move in a reference
read. The energy split now counts the crossings from falling clock edge to falling clock edge,
the span in which the latches take a read's address and the read uses it. It counts at most 2
crossings by any line and 2 line rises in a read (rows predec_line_swings and
predec_line_rises), and rom_predec takes 0.221 pJ a read (doc/notes/decode_energy.md).

# A shared pa header that made the wordline's start depend on the decode's timing

Seen: a cut of rom_predec whose pa gates shared one pfet on WDC, with a pfet on each line's
decode below it. In a copy of the energy split bench with the lines saved (tt, rom_timing
extracted, the row blocks on their schematics), PA1 reached half supply 100 ps after WDC fell in
data reads and PAR 126 ps after it in reference reads. Before WDC fell, PA1 already stood at
0.08 to 0.14 V.

Cause: the pa decode of a data read fell 66 ps before WDC, and the reference read's 227 ps
before it. The shared node between the header and the line pfets, charged to the supply, dumped
its charge onto the selected line as soon as that line's pfet opened, and the line's small
pull-down on WDC then drained it only slowly. The later the decode, the more of that charge was
still on the line when WDC fell, so data rows started earlier than the reference row that the
search calibrates on.

Fix: each pa line has its own two-pfet stack, the decode at the supply and WDC next to the line,
as rom_pagate draws it. The node between them charges in about 20 ps once the decode falls, and
the decode now falls at least 218 ps before WDC at tt (rowdec bench, row rowdec_row_ready). The
rowdec bench at tt then puts the data rows' start within 1.3 ps of the reference row's. The pb
gates, whose rise in precharge is not timed, have a two-pfet stack as well.

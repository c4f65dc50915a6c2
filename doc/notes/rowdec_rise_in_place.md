# Wordline rise measured behind ideal edges

Seen: benches/rowdec.sp drove WDC from a kit inverter and TRIP and the address from kit
buffers, and gave a wordline 10 to 90 % rise of 138 ps at tt (limit 150) on the drawn core's
row blocks. Behind the macro's latches and the extracted rom_timing, the same blocks raised the
wordline in 161 ps in a copy of the energy split bench with the wordlines saved, and in 167 ps
in the rowdec bench below (tt).

Cause: in the macro WDC comes from the quarter-size driver copy in rom_timing, whose edge is
slower than a kit inverter's. The pa line follows it, and the row gate and the driver pass a
slower edge on to the wordline.

Fix: the rowdec bench runs the blocks behind rom_regs, rom_trimdec at code 3 and rom_timing
(extracted in sign-off), with the array's gates, the column select, the precharge and four SAs
as loads. It reads rows 15, 0, the reference row, 5, the reference row, 15, 10 and 0, and prints
the slowest rise (row rowdec_wl_rise, tt) and how long before WDC falls the row's pa decode and
pb line are ready (row rowdec_row_ready, every corner). The driver pfet went from 8 to 11.5 um
and the rise is now 149.1 ps at tt and 172.9 ps at ss_cold.

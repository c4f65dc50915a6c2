# Wordline rise at the limit with a 3 um driver pfet

Seen: benches/rowdec.sp at tt gave a WL 10-90% rise of 149 ps with rom_wldrv at
P 3.0/0.15, N 1.5/0.15 (limit: under 150 ps at tt), no margin.

Cause: the wordline load is about 45 fF, not the ~35 fF of the 16 cell gates alone: the edge
dummy gate, the wire estimate (24 um of met1 strap and poly, 5.3 fF) and the driver's own
drain junctions add a quarter again.

Fix: rom_wldrv pfet 4.0/0.15. Rise 115 ps at tt, 155 ps at ss_cold; WLEN_D to WL 212 ps at
tt, 316 ps at ss_cold. The larger driver input slows the wordline turn-off through the row
NAND2's 1 um pfet: WLEN_D fall to WL fall 297 ps at tt, 429 ps at ss_cold.

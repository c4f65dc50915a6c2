# Wordline rise at the limit with a 3 um driver pfet

benches/rowdec.sp at tt gave a WL 10 to 90 % rise of 149 ps with rom_wldrv at P 3.0/0.15 and
N 1.5/0.15, against a limit of 150 ps at tt, which left no margin.

The wordline load is about 45 fF and not the 35 fF of the 16 cell gates alone. The edge dummy
gate, the wire estimate of 24 um of met1 strap and poly (5.3 fF) and the driver's own drain
junctions add a quarter again.

The rom_wldrv pfet is now 4.0/0.15. The rise is 115 ps at tt and 155 ps at ss_cold, and WLEN_D
to WL takes 212 ps at tt and 316 ps at ss_cold. The larger driver input slows the wordline
turn-off through the row NAND2's 1 um pfet, so WLEN_D fall to WL fall takes 297 ps at tt and
429 ps at ss_cold.

# Energy of the lines before and after the column select stopped switching every read

The energy split bench at tt (`benches/energy_split.sp`, rom_sa and rom_timing extracted, the
other blocks schematic) reads reference word 0 and data word 21 in turn, so the column changes
on every read. Figures in pJ a read, with the plan's budget (architecture, "Energy"):

| part | commit 19755f9 | this change | budget |
|---|---|---|---|
| column select and mux | 0.188 | 0.045 | 0.05 |
| precharge and lines | 0.235 | 0.258 | 0.21 |
| divider | 0.134 | 0.027 | 0.03 |
| rom_timing with the trim decode | 2.237 | 2.226 | 0.60 |
| four SAs | 1.303 | 1.310 | 0.65 |
| total | 5.199 | 4.965 | 1.5 limit |

The column select drove three MUX_N lines up and down every read. MUX_N now follows the latched
address alone, so one line rises and one falls when the column changes and none otherwise; most
of the 0.045 pJ is the rising line's four 2.5 um mux gates. The divider draws 1.47 uA at tt.

The precharge grew by 0.023 pJ. Its energy is the charge that each stored-0 cell on the read row
pulls in its window, 0.235 pJ before, and the new part is PRE, which swings every read with its
inverter and the eight kick-cancel dummies on SL and RL. rom_timing fell by 0.011 pJ because
PRE_N carries 19.9 fF of gates at tt against 23.2 fF. The precharge row stays missed, since the
cells' charge alone is above its budget.

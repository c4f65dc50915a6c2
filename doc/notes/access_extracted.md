# Access time grew by 0.5 ns with the drawn blocks

Seen: the macro bench at tt with the extracted rom_sa and rom_timing in place of their
schematics gave 2.83 ns of access (limit 2.5 ns; 2.31 ns on the schematic), 0 bit errors and
trim code 4. The bench's per-cycle table (cycles.txt, mean of the 62 reads) split it as follows:

| part | schematic (ns) | extracted (ns) |
|---|---|---|
| clock to the replica enable RWE0 | 0.589 | 0.744 |
| RWE0 to SAE | 1.112 | 1.295 |
| SAE to the last DOUT bit | 0.566 | 0.750 |
| clock to the last DOUT bit | 2.267 | 2.789 |

Cause: each part carries the drawn wire. START, made by an xor2_1, now drives 16 fF of wire and
the larger STARTB inverter in rom_timing; the replica window is longer because RBL carries 19 fF
of column wire (doc/notes/layout_timing_wire_load.md); and the sense amplifier's minimum-size
output inverters, latch and DOUT stack drive their own drawn wire
(doc/notes/sa_output_delay.md).

Fix: START from an xor2_4 and its toggle flop a dfxtp_4 (spice/rom_macro.spice): in the ladder
bench at tt, extracted, clock to the STARTB fall went from 669 to 581 ps with the xor2_4 and to
480 ps with the flop as well, and clock to SAE moved the same 189 ps. The sense amplifier's
output path was resized on the drawn cell: SAE to DOUT 153 ps shorter at tt on the cell alone.
The window's length stays: the search lands on the same code, and a smaller RBL would shift the
residual band below zero at the fast corners.

# rom_sa layout: the OUTP/OUTN crossing gave -4.4 mV of offset

Seen: sa_offset at tt on the extracted rom_sa, with rom_sa's layout key in a copy of
signoff/wander_rom.toml, gave a mean of -4.57 mV over 30 samples (sigma 4.45 mV) and -4.89 mV
with no mismatch, against -0.72 mV for the schematic with no mismatch. The budget for the mean
is 2 mV.

Cause: the latch's two nodes cross on metal3, OUTP's line 0.65 um above OUTN's. The upper line
faced the SAE line across the cell 3.75 um away on the same layer, and the lower one faced the
well's devices. Magic gave SAE 0.248 fF to OUTP and 0.153 fF to OUTN, and OUTN 0.11 fF more to
VDD. With the extracted netlist edited by hand, removing only the SAE couplings to OUTP and OUTN
moved the offset from -4.9 to +3.0 mV, and removing every coupling of OUTP and OUTN moved it to
+0.1 mV. The SAE edge lifts the latch nodes just as the resets let go of them, so 0.1 fF of
difference is worth several millivolts.

Fix: grounded metal3 lines 0.65 um above and below the crossing, tied to the ground straps at
the cell's edges, and OUTN's metal2 drop to its inverter made as long as OUTP's. SAE then
couples 0.110 and 0.111 fF, OUTP and OUTN total 6.150 and 6.137 fF, and the offset with no
mismatch is +0.42 mV. The drops moved in to 4.5 um from the centre to clear the shields' vias.

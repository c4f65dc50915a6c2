# rom_sa layout: DOUT shorted to ground at the latch's gate tap

Seen: the first full layout of rom_sa was clean in Magic's DRC, but `signoff extract
signoff/rom_sa.toml rom_sa` stopped with "the ports DOUT and VSS are shorted".

Cause: DOUT reached the gate of M22 through a via stack on that device's bottom gate pad. The
stack's metal1 pad (0.26 um wide, centred on the gate) overlapped the metal1 strap that takes
M22's source, 0.22 um to the side, down to the ground rail. Metal of one layer merges, so DRC had
nothing to report.

Fix: the gate pad is extended in local interconnect under the ground strap to a point midway
between the sources of M18 and M22, where the via stack has 0.32 um to either strap. The
extracted netlist then matched the schematic (23 devices, 6 ports).

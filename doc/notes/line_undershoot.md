# Lines driven below VSS when the cells turn off

With the added line capacitance on SL alone, the ladder bench at tt gave a lowest bitline level
of -205 mV, and the replica bitline fell to -0.34 to -0.53 V at the strong codes in the scratch
bench of the timing block.

An unselected bitline on the read row carries only its drains and wire (about 9 fF), so its
stored-0 cell empties it within about 400 ps, and the replica bitline is empty soon after the
trip at the strong codes. When the wordline and the group lines fall, the channel charge of the
0.42/1.5 cells (about 3 fC a cell) goes into the empty line and pulls it below VSS.

Two changes fix it. Each bitline carries its own MIM capacitor (3.55 um square, about 27 fF) in
place of the one on SL, so an unselected bitline falls no faster than the selected one, and the
energy stays the same because a stored-0 cell draws the same charge in the same window. RBL has
a restore device, a PMOS gated by DONE_N, which lifts it back once DONE is latched. The ladder
bench at tt now gives a lowest bitline level of +72 mV and a lowest RBL of +323 mV. The SL
capacitor with a 1 um mux device had a second fault, because SL lagged the bitline through the
mux and the swing at SAE came out at about 60% of its value after equalizing.

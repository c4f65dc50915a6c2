# Benches that still used the old ports or ran out of time

Seen: after the lines and the decode were rebuilt in parallel, the rowdec bench stopped at every
corner with "Too many parameters for subcircuit type rom_colsel", and the ladder bench at ss_cold
printed no figure because "measure vrr find(AT) : out of interval" at 205.011 ns.

Causes: benches/rowdec.sp still called rom_colsel with PRE_N and rom_precharge with the old
RL and VREF ports. The ladder bench samples each line 4 ns after PRE_N falls; in the last cycle
at ss_cold PRE_N fell 11 ps after 201 ns, and the run ended at 205 ns.

Fix: the rowdec bench calls the column select on the address alone, the precharge on its new
ports and the four dummy lines on PRE_N and PRE, as the macro does. The ladder bench runs to
206 ns. Every bench that instantiates a block below the macro was read for its ports (energy
split, model path, model column, model SA, SA offset, rowdec, vref).

# The replica window was shorter than the path that ends it

`benches/ladder.sp` at tt on the schematic netlist failed in the first timing cut, which had an
inverter detector, a NOR latch and AND gates. A stored-0 bitline with its SL fell 300 mV in
60 ps (cell 0.42/0.5, about 88 uA, about 18 fF), and the replica reached VDD/2 in 42 to 284 ps
over codes 0 to 7, but detector trip to SAE (tL) took 325 to 388 ps. With the data wordline
delayed by a copy of that path, the data window from WL 50 % to SAE came out 50 to 111 ps
shorter than the replica window. Codes 0 to 4 gave no swing at all, and the swing steps k(c)
ranged from 0.8 to 13.

Two effects caused it. The copy in the data wordline's start was about 100 ps longer than the
real path, because it carried a 17 fF load that the real detector does not drive. The detector
also trips below VDD/2 on a slow ramp, so tL grows with the replica time by about 0.35 of it.
The second effect is proportional to the replica time and so belongs to it, but the first is a
fixed offset, and a fixed offset compresses the ladder. Underneath both lies a window of 60 to
300 ps against gate paths of 200 to 500 ps.

In this cut the detector and the DONE latch are one NAND pair (`rom_det`), so DONE rises one
gate after RBL trips. SAE waits for DONE through a copy of the wordline-off path, so the bitline
swing is frozen when the sense amplifiers fire and the swing at SAE is the one they decide on.
The data wordline starts through WLEN . (WLEN delayed by the PB stage, the row gate and
`rom_tcopy`), so it starts late and ends two gates after WLEN falls. The ladder bench on the
schematic at tt now gives a stored-0 swing at SAE of 170, 205, 263, 290, 372, 539, 716 and
806 mV for codes 0 to 7, with steps of 1.10 to 1.45 over the landing codes, below the 1.50 that
the project's ladder rows ask.

The window stays short next to the gate delays, so the residual offset still compresses the
ladder. The next step is a slower data discharge, with more bitline capacitance or a weaker cell
weighed against the energy row, and then the steps again. This is on signoff/pending.

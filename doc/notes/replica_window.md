# The replica window was shorter than the path that ends it

**Seen.** `benches/ladder.sp` at tt (schematic netlist), first timing cut (inverter detector,
NOR latch, AND gates): a stored-0 bitline with its SL falls 300 mV in 60 ps (cell 0.42/0.5,
~88 uA, ~18 fF), the replica reaches VDD/2 in 42-284 ps over codes 0-7, but detector trip to
SAE (tL) took 325-388 ps. With the data wordline delayed by a copy of that path the data window
(WL 50 % to SAE) came out 50-111 ps shorter than the replica window: codes 0-4 gave no swing at
all, and the swing steps k(c) ranged from 0.8 to 13.

**Cause.** Two effects. (1) The copy in the data wordline's start was longer than the real
path by ~100 ps (it carried a 17 fF load that the real detector does not drive). (2) The
detector trips below VDD/2 on a slow ramp, so tL grows with the replica time (by ~0.35 of it).
The second is proportional to the replica time and so belongs to it; the first is a fixed
offset, and a fixed offset compresses the ladder (design review S1). Underneath both: a
60-300 ps window against gate paths of 200-500 ps.

**Fix (this cut).** Detector and DONE latch as one NAND pair (`rom_det`: DONE rises one gate
after RBL trips); SAE waits for DONE through a copy of the wordline-off path, so the bitline
swing is frozen when the sense amplifiers fire (the swing at SAE is then the swing they
decide on); the data wordline starts through WLEN . (WLEN delayed by the PB stage, the row
gate and `rom_tcopy`), so it starts late and ends two gates after WLEN falls.
Result at tt (ladder bench, schematic): stored-0 swing at SAE 170, 205, 263, 290, 372, 539,
716, 806 mV for codes 0-7; steps 1.10-1.45 over the landing codes, below the 1.50 that the
project's ladder rows ask.

**Still open.** The window stays short next to the gate delays, so the residual offset
compresses the ladder; the next step is a slower data discharge (more bitline capacitance or
a weaker cell against the energy row), then the steps again. On signoff/pending.

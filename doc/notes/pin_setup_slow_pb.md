# A late address missed the read once the pb gates were cut for energy

Seen: `make macro-pins` on the macro with the rebuilt decode and lines (rom_sa and rom_timing
extracted) measured a setup of 427 ps at A and 535 ps at REF at tt, against 132 and 136 ps
before, and at ss_cold its search did not close in 20 runs: with all six address bits moved
together the read came out 1111 with the address 1.2 ns ahead of the clock, while single bits
read right from 1.18 ns.

Cause: the pb gate's pull-up had been cut to a 1.0 um pfet on the decode over a 0.42 um pfet on
DONE, on the grounds that a pb line rises in precharge, with most of the low phase to go. It
drives four row gates' 5.5 um pfets, and at ss_cold it took over a nanosecond to rise. An address
that reaches the latches late in the low phase then has its pb line still rising when the delayed
start raises the pa line, so the wordline started late and the stored 0s did not fall far
enough.

Fix: pfets of 2.0 um on the decode and 1.0 um on DONE. At ss_cold the setup is now 248 ps at A,
380 ps at REF and 257 ps at CEN_N (pin timing bench, extracted). The energy split at tt gives
rom_predec 0.228 pJ against 0.220 and rom_timing 2.187 against 2.178 (DONE's larger load), and
the ladder bench's residual at code 2 at fs falls from 0.019 to 0.007 as DONE rises more slowly.

# Pin timing: a search of every test in every run did not close

The pin timing bench finds, for each group of tests (setup and hold of A, REF and CEN_N), the
offset at the pins beyond which every test of the group reads right. Its first search bisected
all 32 tests (six address bits, REF and CEN_N, each edge, setup and hold) in every run.

## What was seen

At tt on the extracted rom_sa and rom_timing (`signoff sim signoff/wander_rom.toml pin_timing
--corner tt`), the search took 7 runs of 13 to 32 tests, about 7 minutes, and then stopped:
ref_rise_setup read right at 138.3 ps and wrong at 141.1 ps. A search that took the failure as
the truth went on to 12 runs and still did not close: the fall-hold tests went either way
between -93 and -84 ps (A0 read right at -92.8 ps where A2 failed at -93.0 ps, and A1 failed at
-83.6 ps where A3 to A5 read right), and every new failure opened the bracket again. All six
address bits gave the same offsets at the pins, to 1 ps, in every run.

## Causes

At ngspice's default trtol of 7 the latch's race came out differently from run to run over
about 20 ps (doc/notes/pin_timing_accuracy.md). A read near that edge also depends on the
word that the read before it left on DOUT, by a few ps. And bisecting every test costs a slot
per test and run, though the six address latches are one kit cell on one clock net.

## Fix

- trtol 1.
- The search bisects only the active tests: A2 (a row bit), REF and CEN_N, each edge. Once
  the bracket is within 8 ps, every test of the group must read right 10 ps above it; a test
  that read right that far above its own failures before counts, and the address bits are
  checked together in three slots, each of which reads a word whose data differs from every
  word that a bit left behind would read (word 0 from 63, word 61 from 4, word 6 from 0, in
  the test code). A test that fails there becomes active.
- A failure above a test's passing offset takes the pass back; a pass below a failure counts
  for nothing. The figure is therefore above every failure seen.
- The search starts from offsets in proportion to the trim decoder's delay, measured in a
  first short run: every setup figure lay between 0.46 and 0.60 of it and every hold figure
  between -0.24 and -0.20 at tt, ss_cold and ff_hot, so the first run splits the two edges of
  each pin.

With these the bench closed in 8 runs at tt and ss_cold and 6 at ff_hot, 4.4 to 6 minutes a
corner on one thread with two corners running together (make macro-pins, extracted).

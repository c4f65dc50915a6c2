# Pin timing: offsets and verdicts that followed the simulator's steps

The pin timing bench (`benches/pin_timing.tcl`) moves one input edge in small steps around the
clock's rising edge and reads whether the macro still reads right. Its first sweeps, at tt with
rom_sa and rom_timing extracted, did not give a clean edge between right and wrong reads.

## What was seen

A0 falling after the edge (the hold test of the column bit), its source moved in 2.5 ps steps:
the offset measured at the pins stayed at -53.2 ps for four steps in a row and then jumped to
-43.2 ps. With the deck's times fixed (below), the source moved in 4 ps steps still measured
-120.2, -121.4, -110.4, -111.6, -107.7 ps at the pins, and the reads were right at -91.3 and
-82.7 ps but wrong at -94.5 and -83.6 ps.

## Causes

The deck printed its PWL times with five significant digits, so beyond 100 ns every input edge
was rounded to 10 ps. The times are now written in ps with three decimals.

A plain deck without XSPICE devices runs at ngspice's default trtol of 7. Its steps on the clock
and input edges were 20 to 50 ps, so a pin's crossing interpolated between points was off by
several ps, and the latch's race near the edge came out differently from run to run. The macro
bench runs at trtol 1, since XSPICE lowers it there.

## Fix

`.option trtol=1`. Sweeps of A0 falling after the edge, sources 4 ps apart, at tt, extracted
(a scratch sweep through the bench's own procedures):

| setting | sources (ps after the source's rise) | offsets at the pins (ps) | verdicts | time a slot |
|---|---|---|---|---|
| trtol 7 | -20 to 20 | -120.2, -121.4, -110.4, -111.6 ... -94.5, -83.6, -82.7 | right at -91.3 and -82.7, wrong at -94.5 and -83.6 | 2.2 s |
| trtol 1 | -20 to 20 | -113.6, -109.5, -105.1 ... -79.9, -73.5, steps of 1.5 to 6.4 | all wrong | 4.8 s |
| trtol 1, reltol 1e-4 | 20 to 60 | -71.0, -66.9, -63.0 ... -30.2, steps of 3.8 to 4.4 | wrong at -71.0, right from -66.9 | 13 s |

At trtol 1 a read at -73.5 ps was wrong after a run of wrong reads and right after a read of
another word, so a few ps of doubt remain near the edge. The search therefore takes a failure
above a passing offset as the truth, and checks every test once more 10 ps above the edge it
found (doc/notes/pin_timing_search.md).

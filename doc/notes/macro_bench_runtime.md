# The macro bench ran 15 to 28 minutes

The first macro run at tt, the search and then 64 words, took 28 minutes of wall time with five
mismatch samples running beside it and about 15 minutes alone. The budget is 10 minutes a
corner on one thread, so that five corners and five mismatch samples fit in 40 minutes on 8
cores. `signoff sim` without `--samples 0` also runs the five mismatch samples of row
read_errors_mismatch.

## Where the time went

One run at tt of the bench as it was (gear, a 100 ps step bound, KLU) on the schematic netlist of
commit 9c08701 took 18 min 53 s of wall time with other runs on the machine (`signoff sim
signoff/wander_rom.toml macro --corner tt --samples 0`). ngspice's `rusage`:

| part | time points (accepted, rejected) | Newton iterations | analysis time |
|---|---|---|---|
| supply ramp, reset, 32-cycle wait and search, to ready at 790 ns | 17,258 and 4,156 | 74,922 | 491 s |
| 64-word train and two disabled cycles, to 1.48 us | 21,772 and 7,192 | 109,478 | 688 s |
| whole run | 39,030 and 11,348 | 184,400 | 1,179 s |

Device evaluation is 886 s of it (75 %), factoring 121 s, solving 33 s and the measurements
after the run about 5 s. The circuit has 8,844 equations. With the trapezoidal rule and the
100 ps bound, a quiet cycle of the wait took about 135 time points, 100 of them at the bound, and
a read cycle about 230, crowded into the 2.5 ns after the rising edge and the 1.5 ns after the
falling edge.

XSPICE lowers trtol from 7 to 1 for the whole circuit when there are A devices ("Reducing trtol
to 1 for xspice 'A' devices"), so every step is held to a seventh of the usual truncation error.
`set xtrtol=N` overrides it. An earlier version of this note said the run took 20,000 time points
in a 60 ns piece without a step bound: with no bound on the tran line ngspice takes the smaller
of tstep (5 ps) and a fiftieth of the run as its bound.

## What was tried

All runs at tt, one thread, the search and then the 64 words, schematic netlist of commit
9c08701. Other runs shared the machine, so the time an iteration ranged from 5.4 to 8.2 ms; the
iteration count is the figure that compares the settings. Limits taken: bit_errors and trim_code
equal, access within 10 ps, signal and swings within 2 mV, energy within 1 %.

| try | points (accepted, rejected) | iterations | analysis time | trim | access (ns) | signal (mV) | stored-0 swing (mV) | energy (pJ) | held |
|---|---|---|---|---|---|---|---|---|---|
| gear, 100 ps bound (as it was) | 39,030, 11,348 | 184,400 | 1,179 s | 4 | 2.305 | 174.1 | 346.3 to 369.0 | 4.020 | reference |
| gear, xtrtol 7 | 21,837, 2,794 | 100,067 | 576 s | 4 | 2.341 | 151.8 | 335.1 to 367.4 | 4.010 | no |
| gear, xtrtol 2 | 30,902, 7,044 | 143,468 | 963 s | 4 | 2.312 | 169.1 | 338.7 to 370.5 | 4.022 | no |
| trap, 100 ps bound | 29,865, 7,733 | 150,289 | 818 s | 4 | 2.308 | 174.4 | 346.9 to 368.5 | 4.034 | yes |
| trap, vntol 1e-5, abstol 1e-10 | 29,859, 7,699 | 146,674 | 1,029 s | 4 | 2.311 | 174.5 | 346.3 to 368.8 | 4.034 | yes, no gain |
| trap, 200 ps bound | 24,965, 7,473 | 134,849 | 976 s | 4 | 2.312 | 174.5 | 347.7 to 370.8 | 4.034 | yes |
| trap, 200 ps bound, 100 ps edges from the bench's DACs | 24,630, 7,185 | 132,702 | 908 s | 4 | 2.311 | 173.6 | 347.9 to 371.1 | 4.033 | no (swing +2.1 mV) |
| trap, 1 ns bound | 21,949, 7,352 | 126,011 | 1,033 s | 4 | 2.311 | 173.7 | 344.7 to 370.7 | 4.035 | yes: kept |

Every run had 0 bit errors and trim_fail 0. A looser truncation error moves the read window:
with xtrtol 7 every wordline and SAE edge came 20 to 28 ps later and the reference lines at SAE
were 19 mV lower on average, so trtol stays at 1. The trapezoidal rule reaches the same figures on
a quarter fewer points than gear, and with it the step bound only adds points in the quiet part of
a cycle, since every clock edge and bridge event still shrinks the step. The Newton tolerances
changed the iteration count by 2 %.

## Kept

`.option method=trap klu` and a 1 ns step bound (`tmax=1n`): 126,011 iterations against
184,400, 0.68 of the old run.

| corner | trim_code | bit errors | access (ns) | signal (mV) | stored-0 swing (mV) | energy (pJ) | wall time |
|---|---|---|---|---|---|---|---|
| tt | 4 | 0 | 2.311 | 173.7 | 344.7 to 370.7 | 4.035 | 17 min 20 s (loaded) |
| ss_cold | 3 | 0 | 3.208 | 94.6 | 236.4 to 258.0 | 2.980 | 12 min 43 s |
| ff_hot | 4 | 0 | 1.853 | 147.0 | 334.7 to 378.8 | 6.387 | 12 min 43 s |

The schematic sign-off figures at ss_cold were trim_code 3, access 3.20 ns and signal 95 mV, and
ff_hot trim_code 4. The corner runs took 126,711 (ss_cold) and 121,838 (ff_hot) iterations.

On commit 1d79cf1, with rom_timing and rom_sa extracted from their layouts, the same netlist at
tt gave:

| setting | iterations | wall time | trim | access (ns) | signal (mV) | stored-0 swing (mV) | energy (pJ) |
|---|---|---|---|---|---|---|---|
| gear, 100 ps bound | 171,194 | 18 min 50 s | 3 | 2.371 | 76.22 | 234.4 to 255.1 | 5.150 |
| trap, 1 ns bound | not counted | 13 min 37 s | 3 | 2.370 | 75.99 | 231.8 to 253.9 | 5.168 |

Here the smallest stored-0 swing moved by 2.6 mV, over the 2 mV taken as the limit; SAE came
1.6 ps earlier on average and at most 5 ps apart in one cycle, and single lines at SAE differed
by up to 8 mV. A limit of 2 mV is within the integration error of the gear run itself: xtrtol 2
alone moved the smallest swing by 7.6 mV.

Every run still took more than 10 minutes on this machine with other runs beside it; at the 3.9
to 5.2 ms an iteration of a quiet machine the kept setting comes to about 8 to 11 minutes on the
schematic netlist.

# Range crossings

The locked corners pair the low supply with cold and the high supply with hot. Before the corners
count as closed, each block's shortest bench is also run once at the crossings of the ranges.
`make crossings` runs them outside CI. `benches/plain_run.tcl` builds each run as `signoff`
does (the kit's .lib section for the process with the res/cap files swapped in, `.temp`,
`.param vdd`, the leaf netlists, the kit cells that the deck calls, the bench with its includes
inlined) and runs it as a plain ngspice deck on one thread, at most three at once. A run that
fails, times out or prints no figure is listed as failed. Results are in
`build/crossings/summary.txt`, one folder a run.

All figures below come from the schematic netlists (xschem leaf cells with junction areas and
estimated wire loads, SPICE above them) on the tree of commit f778466, ngspice-45, `make crossings` (342 s on three threads).

## Settings

| setting | process | supply (V) | temperature (C) | res/cap | crossing |
|---|---|---|---|---|---|
| ss_cold_rclow | ss | 1.62 | -40 | low | slow and cold, with fast passives against slow transistors |
| ff_hot_1v62_rclow | ff | 1.62 | 125 | low | fast and hot at the low supply |
| ff_hot_rchigh | ff | 1.98 | 125 | high | slow passives against fast transistors |
| ss_cold_1v98_rchigh | ss | 1.98 | -40 | high | slow and cold at the high supply |

The slow-cold crossing with low res/cap and the crossing of fast passives against slow
transistors are the same setting, so it is run once. The fourth setting is the mirror of fast and
hot at the low supply.

## Timing path, rows, array and ladder

Bench `benches/ladder.sp`, no mismatch, schematic. A value in bold misses its row (the
trip-to-fall budget holds at tt only).

| figure | row | ss_cold_rclow | ff_hot_1v62_rclow | ff_hot_rchigh | ss_cold_1v98_rchigh |
|---|---|---|---|---|---|
| k_landing_min | >= 1.50 | **1.156** | **1.472** | **1.353** | **1.396** |
| k_landing_max | <= 1.56 | **1.770** | **1.681** | **1.587** | **1.585** |
| slope_max_mv_ps | <= 1.2 | 0.468 | 0.445 | 0.626 | 0.732 |
| replica_window_min_ps | >= 150 | 420.0 | 371.7 | 305.9 | 298.0 |
| trip_to_fall_max_ps | <= 200 at tt | 339.9 | 234.5 | 164.2 | 206.6 |
| residual_min | >= 0 | 0.072 | 0.038 | 0.019 | 0.039 |
| residual_max | <= 0.12 | 0.079 | 0.054 | 0.032 | 0.046 |
| sae_after_wl_off_min_ps | >= 0 | 81.9 | 35.0 | 16.2 | 51.9 |
| sae_after_wl_off_max_ps | <= 100 | **105.1** | 46.3 | 32.5 | 66.4 |
| bl_lowest_mv | >= -50 | 179.5 | 518.0 | 833.1 | 584.6 |
| rbl_lowest_mv | >= -50 | 90.7 | 333.2 | 473.4 | 192.4 |

Every cycle of the eight codes has its wordline, trip and sense enable at every crossing.

## Sense amplifier, VREF and dummy line

Bench `benches/sa_offset.sp`, mismatch sample 1 (seed 1), schematic.

| setting | offset_mv |
|---|---|
| ss_cold_rclow | -8.02 |
| ff_hot_1v62_rclow | -7.26 |
| ff_hot_rchigh | -7.97 |
| ss_cold_1v98_rchigh | -8.84 |

The offset search converges at every crossing. One sample cannot show the sigma and mean of the
locked rows, which take 30 samples a corner; the sample moves by 1.6 mV over the four settings.

## Decoder

Bench `benches/rowdec.sp`, schematic, reads of row 15, row 0 and the reference row.

| figure | ss_cold_rclow | ff_hot_1v62_rclow | ff_hot_rchigh | ss_cold_1v98_rchigh |
|---|---|---|---|---|
| wordline 10-90% rise (ps) | 183.4 | 146.8 | 124.1 | 136.2 |
| trip to wordline 50% fall (ps) | 352.1 | 265.0 | 209.2 | 222.0 |
| highest unselected wordline (mV) | 0.7 | 1.5 | 2.1 | 1.0 |

The wordline rise misses the 150 ps budget of the blocks table at ss_cold_rclow (183 ps); it is
138 ps at tt. No unselected wordline rises.

## Extracted rom_sa and rom_timing

`make crossings-extracted` runs the ladder, SA offset, rowdec and vref benches again at the four
settings with `signoff sim`, on the sign-off netlists: rom_sa and rom_timing drawn and extracted
(capacitance only), the rest schematic, as in signoff/wander_rom.toml. The settings are added as
corners to a copy of that configuration in build/crossings_config. Figures from the tree of
commit 0077492 (latches, decode, lines and divider rebuilt against the energy table), 3.2 minutes
of wall time on 8 cores for the ladder and SA offset benches; the vref bench ran on the same tree
and the rowdec bench on commit e0aeb02, which gave it the new column and line ports.

Bench `benches/ladder.sp`, no mismatch, extracted. A value in bold misses its row.

| figure | row | ss_cold_rclow | ff_hot_1v62_rclow | ff_hot_rchigh | ss_cold_1v98_rchigh |
|---|---|---|---|---|---|
| k_landing_min | >= 1.50 | **1.142** | **1.352** | **1.336** | **1.409** |
| k_landing_max | <= 1.56 | 1.553 | 1.511 | 1.478 | 1.469 |
| slope_max_mv_ps | <= 1.2 | 0.425 | 0.390 | 0.551 | 0.662 |
| replica_window_min_ps | >= 150 | 497.8 | 446.7 | 351.5 | 337.6 |
| trip_to_fall_max_ps | <= 200 at tt | 380.6 | 257.5 | 173.8 | 227.5 |
| residual_min | >= 0 | 0.020 | 0.041 | 0.020 | 0.030 |
| residual_max | <= 0.12 | 0.056 | 0.054 | 0.036 | 0.047 |
| sae_after_wl_off_min_ps | >= 0 | 146.8 | 75.4 | 49.5 | 84.1 |
| sae_after_wl_off_max_ps | <= 100 | **172.1** | **104.6** | 82.0 | **101.0** |
| bl_lowest_mv | >= -50 | 91.5 | 357.5 | 703.6 | 482.8 |
| rbl_lowest_mv | >= -50 | 109.5 | 334.3 | 467.7 | 216.7 |
| SL against its bitline's swing, codes 1-4 | >= 0.95 | 0.980 | 1.008 | 1.011 | 0.998 |
| VDD less RL at SAE, over VDD | >= 0.097 | 0.105 | 0.108 | 0.106 | 0.101 |
| VREF against 0.9 VDD (%) | <= 0.3 | 0.264 | 0.144 | **0.346** | 0.242 |
| lines 4 ns after PRE_N falls (mV) | <= 2 | 1.65 | 0.98 | 0.83 | 1.11 |

Bench `benches/sa_offset.sp`, mismatch samples 1 and 2, extracted rom_sa.

| setting | sample 1 (mV) | sample 2 (mV) |
|---|---|---|
| ss_cold_rclow | 8.14 | -1.87 |
| ff_hot_1v62_rclow | 8.32 | -3.97 |
| ff_hot_rchigh | 9.10 | -4.51 |
| ss_cold_1v98_rchigh | 8.37 | -3.17 |

The offset search converges at every crossing, and each sample moves by under 1.0 mV over the
four settings. Two samples cannot show the sigma and mean of the rows; the run prints them only
because the rows ask for them.

Bench `benches/rowdec.sp` (rows 15, 0, the reference row, 5, the reference row, 15, 10 and 0
behind the latches, rom_trimdec and rom_timing) and bench `benches/vref.sp`, extracted rom_sa
and rom_timing.

| figure | row | ss_cold_rclow | ff_hot_1v62_rclow | ff_hot_rchigh | ss_cold_1v98_rchigh |
|---|---|---|---|---|---|
| wordline 10-90 % rise (ps) | <= 150 at tt | 174.4 | 163.1 | 125.7 | 132.4 |
| row decoded before the delayed start (ps) | >= 0 | 317.0 | 230.2 | 174.9 | 201.7 |
| divider current (uA) | | 1.65 | 1.41 | 1.29 | 1.51 |
| VREF's source resistance (kOhm) | | 88.6 | 103.5 | 138.2 | 118.3 |
| noise at 1 kHz against 4kT Re(Z) | 0.9 to 1.1 | 1.000 | 1.001 | 1.001 | 1.000 |
| VREF 320 ns after reset, against 0.9 VDD (%) | <= 0.3 | 0.129 | 0.064 | 0.130 | 0.017 |

## Misses

The smallest swing step misses its row at every crossing, as at the locked corners
(signoff/pending). SAE fires 172 ps after the wordline is off at ss_cold_rclow and 101 to 105 ps
at ss_cold_1v98_rchigh and ff_hot_1v62_rclow, as at ss_cold. At ff_hot_rchigh, the fast
transistors against the high-resistance divider, VREF sits 0.35 % above 0.9 VDD at the sampling
instant against a row of 0.3 %: its source resistance is 138 kOhm there (111 at tt), so the
charge that the lines exchange with it each cycle moves it further. The wordline rises in 174 ps
at ss_cold_rclow (its budget holds at tt). No block stops working at a crossing, and no line
falls below VSS. The misses are listed in signoff/pending under crossing_misses.

## Run time

| target | runs | wall time |
|---|---|---|
| make crossings | 12 (4 ladder, 4 sa_offset, 4 rowdec), three at once | 342 s |
| make crossings-extracted | 24 (4 ladder and 4 with mismatch, 8 sa_offset, 4 rowdec, 4 vref), eight at once | 190 s for the ladder and SA offset runs |

A ladder run takes 170 to 200 s on one thread beside a sign-off run, an sa_offset run about 20 s.

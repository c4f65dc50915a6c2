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

`make crossings-extracted` runs the ladder and SA offset benches again at the four settings with
`signoff sim`, on the sign-off netlists: rom_sa and rom_timing drawn and extracted (capacitance
only), the rest schematic, as in signoff/wander_rom.toml. The settings are added as corners to a
copy of that configuration in build/crossings_config. The decoder bench is not rerun because no
drawn block is in it. Figures from the tree of commit 1eaca00, 4.3 minutes of wall time on
8 cores.

Bench `benches/ladder.sp`, no mismatch, extracted. A value in bold misses its row.

| figure | row | ss_cold_rclow | ff_hot_1v62_rclow | ff_hot_rchigh | ss_cold_1v98_rchigh |
|---|---|---|---|---|---|
| k_landing_min | >= 1.50 | **1.152** | **1.492** | 1.520 | **1.339** |
| k_landing_max | <= 1.56 | **1.711** | **1.633** | **1.615** | **1.716** |
| slope_max_mv_ps | <= 1.2 | 0.425 | 0.412 | 0.580 | 0.679 |
| replica_window_min_ps | >= 150 | 505.4 | 455.9 | 358.4 | 341.4 |
| trip_to_fall_max_ps | <= 200 at tt | 381.4 | 260.2 | 176.9 | 230.3 |
| residual_min | >= 0 | 0.022 | 0.018 | 0.008 | **-0.007** |
| residual_max | <= 0.12 | 0.051 | 0.035 | 0.017 | 0.031 |
| sae_after_wl_off_min_ps | >= 0 | 143.6 | 72.9 | 48.4 | 82.1 |
| sae_after_wl_off_max_ps | <= 100 | **165.6** | 98.0 | 70.8 | **100.5** |
| bl_lowest_mv | >= -50 | 62.6 | 338.1 | 688.0 | 456.4 |
| rbl_lowest_mv | >= -50 | 104.3 | 323.4 | 454.6 | 207.2 |

Bench `benches/sa_offset.sp`, mismatch samples 1 and 2, extracted rom_sa.

| setting | sample 1 (mV) | sample 2 (mV) |
|---|---|---|
| ss_cold_rclow | 4.07 | -8.98 |
| ff_hot_1v62_rclow | 6.00 | -7.18 |
| ff_hot_rchigh | 6.25 | -7.71 |
| ss_cold_1v98_rchigh | 3.61 | -9.89 |

The offset search converges at every crossing, and each sample moves by under 2.6 mV over the
four settings. Two samples cannot show the sigma and mean of the locked rows; the run prints
them (9.2-9.9 mV and -3.1 to -0.6 mV) only because the rows ask for them.

## Misses

The swing steps miss their rows at every crossing, as at the locked corners (signoff/pending,
doc/notes/ladder_steps.md). SAE fires 166 ps after the wordline is off at ss_cold_rclow and
101 ps at ss_cold_1v98_rchigh on the extracted blocks (105 ps at ss_cold_rclow on the schematic),
as at ss_cold. On the extracted blocks the data window at ss_cold_1v98_rchigh is 0.7 % shorter
than the replica window at a landing code, against a row of at least 0; at the locked corners
it is 0.7 to 5.4 % longer. The wordline rises in 183 ps at ss_cold_rclow. No block stops working
at a crossing, and no line falls below VSS. The misses are listed in signoff/pending under
crossing_misses.

## Run time

| target | runs | wall time |
|---|---|---|
| make crossings | 12 (4 ladder, 4 sa_offset, 4 rowdec), three at once | 342 s |
| make crossings-extracted | 16 (4 ladder and 4 with mismatch, 8 sa_offset), eight at once | 259 s |

A ladder run takes 170 to 200 s on one thread beside a sign-off run, an sa_offset run about 20 s.

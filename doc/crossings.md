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
estimated wire loads, SPICE above them) on the tree of commit ec078c7, ngspice-45. The locked
corners were run the same way on the same tree for comparison, with `make crossings
CROSSINGS_DIR=build/crossings_locked CROSSING_BENCHES=ladder:0` and the five locked corners in
CROSSING_SETTINGS.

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

Bench `benches/ladder.sp`, no mismatch, schematic. A value in bold misses its row.

| figure | row | tt | ss_cold | ff_hot | sf | fs | ss_cold_rclow | ff_hot_1v62_rclow | ff_hot_rchigh | ss_cold_1v98_rchigh |
|---|---|---|---|---|---|---|---|---|---|---|
| k_landing_min | >= 1.50 | **1.399** | **1.191** | **1.401** | **1.144** | **1.470** | **1.166** | **1.450** | **1.419** | **1.393** |
| k_landing_max | <= 1.56 | **1.561** | 1.536 | 1.538 | 1.498 | **1.732** | **1.764** | **1.862** | 1.431 | 1.549 |
| slope_max_mv_ps | <= 1.2 | 0.587 | 0.398 | 0.748 | 0.504 | 0.541 | 0.457 | 0.453 | 0.646 | 0.747 |
| replica_window_min_ps | >= 150 | 370.1 | 517.1 | 313.0 | 431.3 | 381.4 | 483.9 | 398.1 | 326.9 | 335.3 |
| trip_to_fall_max_ps | <= 200 at tt | **246.4** | 374.3 | 140.5 | 272.9 | 171.9 | 370.2 | 268.4 | 198.5 | 235.2 |
| residual_min | >= 0 | **-0.019** | 0.024 | 0.009 | 0.076 | **-0.010** | 0.017 | 0.012 | 0.022 | 0.004 |
| residual_max | <= 0.12 | 0.032 | 0.053 | 0.028 | 0.108 | 0.022 | 0.054 | 0.053 | 0.047 | 0.040 |
| sae_after_wl_off_min_ps | >= 0 | 43.5 | 96.2 | 23.8 | 46.2 | 34.8 | 105.1 | **-3.7** | **-8.3** | 59.0 |
| sae_after_wl_off_max_ps | <= 100 | 63.2 | **133.0** | 64.8 | 98.5 | 87.2 | **129.1** | 28.8 | 19.5 | 74.1 |
| bl_lowest_mv | >= -50 | 60.3 | -13.0 | 145.7 | **-50.2** | 247.6 | **-53.4** | 89.3 | 276.7 | 69.2 |
| rbl_lowest_mv | >= -50 | 292.2 | 128.1 | 428.0 | 46.9 | 491.6 | 123.0 | 359.8 | 503.9 | 230.0 |

The replica path works at every crossing: every cycle of the eight codes has its wordline, trip
and sense enable. The stored-0 swing at sense enable over
codes 0 to 7 is 73 to 694 mV at ss_cold_rclow, 74 to 1023 mV at ff_hot_1v62_rclow, 119 to
1293 mV at ff_hot_rchigh and 99 to 987 mV at ss_cold_1v98_rchigh.

## Sense amplifier, VREF and dummy line

Bench `benches/sa_offset.sp`, mismatch sample 1 (seed 1), schematic.

| setting | offset_mv |
|---|---|
| ss_cold_rclow | -0.77 |
| ff_hot_1v62_rclow | 0.18 |
| ff_hot_rchigh | 2.63 |
| ss_cold_1v98_rchigh | 1.78 |

The offset search converges at every crossing. One sample cannot show the sigma and mean of the
locked rows, which take 30 samples a corner.

## Decoder

Bench `benches/rowdec.sp`, schematic. The run fails at all four settings before the transient
starts, with `Too few parameters for subcircuit type "rom_predec" (instance: xxpre)`, and the
same for rom_rowdec. The bench still instantiates the decoder of an earlier cut, without the
DONE input and the PAR line that rom_predec and rom_rowdec have had since commit 52c9102. The
decoder is therefore not checked at the crossings beyond the reference row path that the ladder
bench drives.

## Misses

Misses seen only at a crossing:
- `sae_after_wl_off_min_ps` at ff_hot_1v62_rclow (-3.7 ps) and ff_hot_rchigh (-8.3 ps). Sense
  enable rises a few ps before the data wordline is below 10% of the supply, so the swing is not
  quite frozen. The locked fast corners give 23.8 ps (ff_hot) and 34.8 ps (fs).
- `bl_lowest_mv` at ss_cold_rclow (-53.4 mV, limit -50 mV). The bitline undershoots below VSS
  further than at ss_cold (-13.0 mV), and about as far as at sf (-50.2 mV).
- `k_landing_max` at ss_cold_rclow (1.764) and ff_hot_1v62_rclow (1.862), above the locked
  corners' worst (1.732 at fs).

Misses at the locked corners on the same tree: `k_landing_min` at all five (on signoff/pending);
`k_landing_max` at tt (1.561) and fs (1.732); `trip_to_fall_max_ps` at tt (246.4 ps);
`residual_min` at tt and fs; `sae_after_wl_off_max_ps` at ss_cold (133.0 ps); `bl_lowest_mv`
at sf (-50.2 mV). None of the crossing misses is mended yet.

## Run time

| target | runs | wall time |
|---|---|---|
| make crossings | 12 (4 ladder, 4 sa_offset, 4 rowdec), three at once | 174 s |
| make crossings at the five locked corners, ladder only | 5, two at once | 322 s |

A ladder run takes 87 to 121 s on one thread, an sa_offset run 13 to 16 s.

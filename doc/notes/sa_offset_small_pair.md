# rom_sa: offset sigma 6.8 mV with a 3 um2 pair and a small cross pair

Seen: benches/sa_offset.sp, 30 samples: sigma 6.83 mV, mean +0.17 mV at tt. At ss_cold, 15
samples gave sigma 5.71 mV and mean +0.57 mV. The budget is 5 mV. Sizes were pair 3.0/1.0,
cross NMOS 1.2/0.35, tail 1.0/0.15.

Cause: the pair alone gives 2.7 mV. The cross NMOS (0.42 um2, 7.3 mV for the pair) is divided
only by the small gain of the integration phase, because a W/L 3 pair runs at a large
overdrive with its gates near VDD. The mux devices add about 1.3 mV.

Fix: open. A larger cross pair (2.0/0.5) costs +23 fJ and slows ss_cold past 0.68 ns with 40 mV
in. A W/L 12 pair (6.0/0.5) keeps the area and raises the gain, but its offset bench stopped at
the first trial, and was not run again.

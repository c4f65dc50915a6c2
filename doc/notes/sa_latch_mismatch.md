# rom_sa: minimum-size cross-coupled NMOS gave 10 mV of offset sigma

Seen: input pair 4/0.5 um, cross pair NMOS 1/0.15 and PMOS 0.84/0.15: sigma 10.3 mV
(sa_offset on identical dummy lines, tt, 10 samples), against 3.4 mV from the pair alone.

Cause: during integration the cross-coupled NMOS (M3/M4) sit in series with the input pair
and their Vt mismatch (4.75 mV um/sqrt(WL) for a pair, 12 mV at 1 x 0.15) is divided only by
the small gain of the input stage. The PMOS pair mattered little (L 0.15 or 0.3 gave the same
sigma).

Fix: pair 12/0.4 (4.8 um2), cross NMOS 5/0.25 (1.25 um2), tail 12/0.15 to keep the
resolve time at 0.25 ns at tt. 30 samples at each corner on the real loads: sigma 3.08-3.33
mV, mean -1.05..-0.12 mV (an earlier set of 30 draws, before rom_colsel changed the bench's
device count, gave 3.62-3.90 mV: the spread of a 30-sample sigma is ~13%). An
intermediate cut (pair 8/0.4, cross NMOS 4/0.2) gave 4.9 mV on the real loads, 3.5 mV on
identical dummy lines: the mux devices' mismatch adds ~1.3 mV (sample 17: 11.9 mV with the
mux mismatch off against 14.9 with it).

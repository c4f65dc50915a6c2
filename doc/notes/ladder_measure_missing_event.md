# The ladder bench printed steps from a run with no sense enable

In tests/test_ladder_measure.tcl, the case with SAE held low made the ladder block print empty
swings, but also k_c1 to k_c6, k_landing_min = 1.2, k_landing_max = 1.5 and
sae_after_wl_off_ps = 1E+06, computed from an unfilled vector and the initial value.

The block measured each event with `meas ... when` and went on when one failed, because ngspice
prints an error and keeps going. The steps were then computed from whatever the swing vector
held.

Each cycle now first checks that SAE rises, the data wordline rises and RBL trips, using max and
min in the cycle, which never fail. If one is missing the block prints `ladder_incomplete` and
quits with exit 1, so no figure comes out of such a run.

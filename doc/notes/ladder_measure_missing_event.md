# The ladder bench printed steps from a run with no sense enable

**Seen.** tests/test_ladder_measure.tcl, the case with SAE held low: the ladder block printed
empty swings but also k_c1..k_c6, k_landing_min = 1.2, k_landing_max = 1.5 and
sae_after_wl_off_ps = 1E+06, computed from an unfilled vector and the initial value.

**Cause.** The block measured each event with `meas ... when` and went on when one failed
(ngspice prints an error and keeps going); the steps were then computed from whatever the
swing vector held.

**Fix.** Each cycle first checks that SAE rises, the data wordline rises and RBL trips (max
and min in the cycle, which never fail); if one is missing the block prints
`ladder_incomplete` and quits with exit 1, so no figure comes out of such a run.

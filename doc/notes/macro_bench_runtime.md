# The macro bench ran 15-28 minutes

**Seen.** The first macro run (search, then 64 words) at tt took 28 minutes of wall time when
five mismatch samples ran beside it, and ~15 minutes alone; a 60 ns piece of it took 33 s of
analysis for 1300 time points (~1100 transistors, ~7 ms an iteration).

**Cause.** Device evaluation: every one of the ~1100 BSIM4 devices is evaluated at every
iteration, most of them the array's off cells and the kit flops. `signoff sim` without
`--samples 0` also runs the five mismatch samples of row read_errors_mismatch.

**Fix.** KLU (`.option klu`: 25 % faster here), a 50 ps time-step bound (without it the same
piece took 20,000 time points instead of 2,400), and the run stops two cycles after the
driver's train is done (`stop when` on train_done, then `resume` to a fixed time) instead of at
a fixed 1.95 us. About 15 minutes a corner remains, over the 10 minutes the plan allowed.

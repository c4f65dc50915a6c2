# The macro bench ran 15 to 28 minutes

The first macro run at tt, the search and then 64 words, took 28 minutes of wall time with five
mismatch samples running beside it and about 15 minutes alone. A 60 ns piece of it took 33 s of
analysis for 1300 time points, with about 1100 transistors at about 7 ms an iteration.

The time goes into device evaluation. Every one of the 1100 BSIM4 devices is evaluated at every
iteration, and most of them are the array's off cells and the kit flops. `signoff sim` without
`--samples 0` also runs the five mismatch samples of row read_errors_mismatch.

The bench now uses KLU (`.option klu`), which is 25 % faster here, and a 50 ps time-step bound,
without which the same piece took 20,000 time points instead of 2,400. The run stops two cycles
after the driver's train is done, with `stop when` on train_done and then `resume` to a fixed
time, instead of at a fixed 1.95 us. About 15 minutes a corner remains, over the 10 minutes that
were allowed for it.

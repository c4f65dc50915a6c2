# Highest unselected wordline reported from the first wordline only

Seen: benches/rowdec.sp printed wl_off_max_mv = 8.31 at tt while one of the measured
unselected wordlines peaked at 9.50 mV.

Cause: the worst of several measures was taken with `let x = a > b ? a : b` in .control; this
ngspice does not take that form as a choice, so x kept the first value.

Fix: the worst is taken with `if m > x` / `let x = m` blocks, one per measure. The bench now
prints 9.49 mV at tt and 5.13 mV at ss_cold.

# Highest unselected wordline reported from the first wordline only

benches/rowdec.sp printed wl_off_max_mv = 8.31 at tt while one of the measured unselected
wordlines peaked at 9.50 mV.

The worst of several measures was taken with `let x = a > b ? a : b` in .control, and this
ngspice does not take that form as a choice, so x kept the first value.

The worst is now taken with one `if m > x` and `let x = m` block per measure. The bench prints
9.49 mV at tt and 5.13 mV at ss_cold.

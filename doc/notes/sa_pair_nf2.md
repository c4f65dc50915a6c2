# rom_sa: a two-finger input pair failed the model's parameter check

Seen: the pair as nf=2 with W 3.5, L 1.0 or W 3.2, L 1.1 stopped ngspice with "Fatal error:
detected during BSIM4v5.5.0 parameter checking" for nshort_model.20 and .21. W 3.0, L 1.0,
nf=2 ran.

Cause: the continuous sky130 model bins each finger's width. At these sizes a finger falls in
a bin whose parameters fail BSIM4's check.

Fix: the pair is one finger each side (nf=1, W 3.0, L 1.0). Layout draws the fingers and
dummies, and the extracted netlist is checked again.

The pair was later widened to W 4.0, L 1.0 a side (doc/notes/sa_offset_small_pair.md). The
drawn cell splits each side into four fingers of W 1.0, L 1.0 in a common-centroid pair of rows
(layout/rom_sa.tcl); the extracted netlist with those fingers ran at every corner without a
parameter-check error.

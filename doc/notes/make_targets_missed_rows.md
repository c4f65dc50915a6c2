# Record targets that stopped on a missed row

Seen: `make model-cases` stopped after the model bench had run at all five corners and copied no
parameter file, and `make energy-split-extracted` and `make macro-schematic` ended with
"Error 1" after their runs had finished and printed every figure.

Cause: `signoff sim` exits non-zero when any row of the configuration misses, and rows such as
access_sa_dout_tt and the energy parts are pending. make took that as the run failing.

Fix: the three targets let `signoff sim` miss rows (a leading '-') and then check what they
need: model-cases copies each corner's parameter file and fails on a missing one,
energy-split-extracted needs its run's 'bit_errors = 0', and macro-schematic needs figures at
every corner. `make macro-pins` already worked this way.

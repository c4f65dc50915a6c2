# A schematic-only fault in a drawn block gave no figure

Seen: with rom_timing drawn, the planted fault rbl_restore_on_precharge (the RBL restore
device's gate moved from DONE_N to PRE_N in xschem/rom_timing.sch) stopped every ladder run with
"no such vector as v(xrom.xtim.startb)": the patched schematic no longer matched the layout, so
the extracted block lost its inner net names, and the fault counted as not caught.

Fix: the patch makes the same slip in the schematic and in layout/rom_timing.tcl, where the
restore device leaves the detector row's column that it shared with the DONE latch's nfet and
stands in a column of its own with its gate on PRE_N; the two views match, and the ladder bench
at tt gave a lowest RBL of -385 mV (row ladder_rbl_lowest, at least -50 mV). The timing layout
also labels the inner nets that the benches probe (STARTB, RWE0, DC, RL0-RL4) on their metal3
tracks.

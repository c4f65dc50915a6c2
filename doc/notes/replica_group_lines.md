# Replica groups selected by their own wordlines, not by source switches

The plan (architecture, "Trim ladder and search"; design review R8) has one replica wordline
carrying 17 gate-equivalents. The ladder needs groups of 16, 16, 8, 4, 2 and 1 quarter-cells
switched by the trim code. Selecting them with switches in their sources keeps one wordline
but leaves an unselected group's source floating: when that group's cells turn on it shares
charge with RBL, up to ~15 % of the replica charge on the first read after a code change
(a 5 um switch junction of ~2.5 fF at ~1.1 V against ~22 fC), and pulling the unselected
sources to VDD instead makes them charge RBL back once it falls a threshold below VDD.

So each group has its own line, driven by `rom_rdrv` = RWLEN . G (a NAND and a driver scaled
to the line), and every line carries 4 gate-equivalents (padding devices with drain and source
at VSS on the lines of C, D and E), so one driver size serves all six. Cells: 17 on RBL's
gates in all (4+4+2+1+2+4), 13 drains on RBL plus 4 contacted off dummies: 17, as on a data
bitline. The ladder bench prints the data-wordline-to-replica-wordline skew at every code
(skew_ps_c*): 192-201 ps at tt, of which the intended part is the data wordline's delayed
start.

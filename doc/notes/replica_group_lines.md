# Replica groups selected by their own wordlines, not by source switches

The first design had one replica wordline carrying 17 gate-equivalents, while the ladder needs
groups of 16, 16, 8, 4, 2 and 1 quarter-cells switched by the trim code. Selecting the groups
with switches in their sources keeps one wordline but leaves an unselected group's source
floating. When that group's cells turn on, the source shares charge with RBL, up to about 15 %
of the replica charge on the first read after a code change (a 5 um switch junction of about
2.5 fF at about 1.1 V against about 22 fC). Pulling the unselected sources to VDD instead makes
them charge RBL back once it falls a threshold below VDD.

Each group therefore has its own line, driven by `rom_rdrv` as RWLEN . G through a NAND and a
driver scaled to the line. Every line carries 4 gate-equivalents, with padding devices whose
drain and source are at VSS on the lines of C, D and E, so one driver size serves all six. RBL
sees 17 gates in all (4+4+2+1+2+4) and 17 drains, 13 of replica cells and 4 of contacted off
dummies, as a data bitline does. The ladder bench prints the skew from the data wordline to the
replica wordline at every code (skew_ps_c*). It is 192 to 201 ps at tt, and the intended part
of it is the data wordline's delayed start.

# The detector's trip moved with the pfet threshold

The detector is the NAND of RBL and DONE_N. With a pfet of 18 um over nfets of 2 um its delay in
the scratch bench of the timing block was 59 to 72 ps at tt over codes 2 to 6, nearly free of
the RBL slope. At ff_hot and fs it tripped before RBL reached half the supply, and at ss_cold
and sf its delay grew to 150 to 600 ps, because its threshold follows the pfet threshold
(0.45 V at ff_hot, 0.82 V at ss_cold).

A three-stage detector (a small balanced NAND and two inverters) moved the threshold to 0.41 to
0.53 of the supply over the corners, but its first stage has little gain on a slow ramp and the
delay grew with the code at every corner (179 to 339 ps at tt). A pfet of 14 um over 2.5 um
nfets was kept: its delay is 69 to 99 ps at tt and the residual of the window is 0.06 to 0.11
of the replica window there. At the slow cold corners the trip still lengthens the window by a
third, which the search absorbs by landing one code lower, and which the residual rows show.

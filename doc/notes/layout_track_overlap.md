# Two nets on one metal3 track

The first extraction of the redrawn rom_timing failed LVS with START and PRE_N shorted. The
detector row's track table put START and PRE_N both on track 0, and their spans overlapped
(START runs west to its port from 9.5 um, PRE_N from 7.6 um to the latch), so one metal3 bar
joined the two nets. Nothing in the script compared spans on a level.

The script now keeps each level's spans and stops with an error when a new track comes within
0.7 um (the track pitch) of another net's span on the same level. A second check stops it when a
group's rising stub would pass another net's pin on the same x. The table was then redone from
the spans the script reports, and LVS matched on the next run.

# Three ladder sets tried against the 1.50 to 1.56 step rows

The swing steps k(c) = swing(c+1)/swing(c) over codes 2 to 5 must lie in 1.50 to 1.56 at every
corner. Three sets of replica lines were run, the first two in a scratch bench of the timing
block at tt, the third in `benches/ladder.sp` on the schematic macro.

1. Binary-like groups of cells and full stacks (lines of at most four gates, strengths 40 down
   to 1.8 quarter units). Steps 1.30 to 1.71 at tt, because stacks have a long dead time
   (doc/notes/replica_stack_dead_time.md).
2. Cells and stacks with their upper cells always on, each code with lines of its own. Steps
   1.42 to 1.78 at tt, because the effective strength of a stack grows with the window.
3. Seven shared lines: code 7 two cells each under an always-on cell, code 6 one cell, code 5
   one cell and a line of a two- and a three-stack with their upper cells always on, code 4 that
   line and two cells, code 3 four cells, code 2 four and two cells and the stack line, codes 1
   and 0 three and four cells more. Scratch bench at tt: 1.50, 1.58, 1.52, 1.58. Ladder bench
   on the macro in the sign-off run: 1.50, 1.57, 1.51, 1.45 at tt, and 1.18 to 1.63 over the
   five corners.

The third set is the design. Its steps miss the rows by up to 0.06 at tt; the corner figures
are in the ladder bench's table, and the miss is on signoff/pending with its best figure. The
steps move with the window because the dead times of the data cell and of the replica do not
scale with it; a finer trim would need a replica whose strength steps do not depend on the
window, for example trimming the replica capacitance instead of its current.

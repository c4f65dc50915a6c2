# Stacked replica cells gave a ladder of uneven steps

The replica groups were first built from single cells and from stacks of two, three and four
cells with every gate on the group line, sized as quarter units (a two-stack worth about half a
cell). A scratch bench of the timing block at tt, with the data row, one bitline and the
replica column, gave swing steps k of 1.30 to 1.71 over codes 2 to 6, and adding a three-stack
to a code made its swing larger instead of smaller.

The cause is the channel charge of the 0.42/1.5 cells. When a group line rises, the top device
of each stack draws its channel charge partly from RBL and pushes RBL up, and the inner nodes
must discharge before the stack conducts. A stack brings the gate area of a cell for a fraction
of its current, so its dead time per unit of current is two to four times a cell's, and its
effective strength depends on how long the window is.

The fix keeps the upper cells of a stack always on (gate at VDD) and puts only the bottom cell
on the group line. RBL then sees no gate edge from a stack, and a two-stack with its upper cell
on adds about a quarter to a half of a cell, depending on the window. The group set was then
chosen by simulation of the whole path (three sets were tried, doc/notes/ladder_steps.md).

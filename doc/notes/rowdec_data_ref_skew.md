# Data rows that started later than the reference row

Seen: the rowdec bench at tt, with the pb input on the row gate's nfet next to the output and the
pa input at its foot, put the data rows' wordline 5 to 10 ps later after WDC than the reference
row's (285.5 ps for the reference row against up to 295.9 ps for row 10). The search sets the
trim code on the reference row, so a data row read with a window shorter by up to 2.5 % of its
length at code 2.

Cause: on a data pa line, the three row gates whose pb line is low hold a stack node charged to
VDD less a threshold, left there by earlier reads of their own rows. As the pa line rises it
discharges those nodes, and their overlap capacitance pulls back on the line. The reference
row's three dummy gates on PAR have their pb input tied to VSS, so their stack nodes sit at 0 V
and load PAR less.

Fix: the pa input drives the nfet next to the output and the pb input the one at the foot. A
row gate whose pb line is low then holds its stack node at whatever its own pa line left it, in
data and reference rows alike, and the last input to arrive no longer has to discharge the stack
node first. The rowdec bench at tt puts the data rows within 1.3 ps of the reference row. The pb
input still drives the large pfet that ends the wordline, since the end comes from DONE through
the pb line.

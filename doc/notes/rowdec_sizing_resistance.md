# Row path sizes picked on devices without their diffusion resistance

Seen: sizes for the pa and pb gates, the row gate and the wordline driver were picked on a copy
of the blocks whose devices carried junction areas but left nrd and nrs at the model's default
of 0.14/W. In the rowdec bench at tt the copy gave a wordline rise of 146 ps, WDC to wordline in
290 ps and trip to wordline fall in 166 ps. The same sizes in the xschem leaves gave 164, 312 and
176 ps.

Cause: the leaves give every device nrd = nrs = 0.29/W, the diffusion from the gate to the
contact that ad and as assume. At these widths the extra source and drain resistance slows each
stage of the row path by about 8 %.

Fix: every size was picked again on a copy whose devices carry the leaves' nrd and nrs, checked
against the leaves' netlists before use. The leaves now give 149.1, 288.4 and 169.1 ps in the
rowdec bench at tt.

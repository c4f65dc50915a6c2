# The data window fell short of the replica window once the registers became latches

Seen: with the address, enable and REF latches open while CLK is low and START from an and2b_4
(commit 19755f9), the ladder bench (rom_sa and rom_timing extracted) gave a residual at code 2
of -0.0017 at tt, -0.0040 at ff_hot and -0.0009 at fs against the row's 0, where the flops and
the toggle START had given 0.007 at fs and more elsewhere. START from an and2b_2 moved tt to
+0.010 and left ff_hot at -0.004.

Cause: the residual at code 2 was within 2 % of zero at the fast corners already, and the new
START edge and the decode, which now settles in precharge, moved the data wordline's rise by a
few ps against the replica line's. The data rows also started 5 to 10 ps later than the reference
row that the ladder bench reads (doc/notes/rowdec_data_ref_skew.md).

Fix: the decode was rebuilt (pa input on the row gate's nfet next to the output, each pa line's
own pfet stack, doc/notes/predec_shared_header.md). The sign-off run at commit e0aeb02 gives a
residual of 0.007 (fs) to 0.069 (sf) over the five corners, and 0.020 to 0.056 at the crossings.

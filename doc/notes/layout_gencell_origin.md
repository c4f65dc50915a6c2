# Generated devices placed half a gate pad off their rows

The first Magic DRC run of the logic rows in layout/rom_timing.tcl reported nFETs abutting
p-diffusion, diffusion spacing under 0.27 um and n-well spacing under 1.27 um, all at the
boundary between the nfet and pfet rows.

The script placed each device from the kit's generator (`magic::gencell_makecell`) with its
origin on the centre of the diffusion. The generator centres its cell on the whole device,
gate pad included, so with the gate contact on one side only (topc 1 botc 0 on the nfets,
botc 1 topc 0 on the pfets) the diffusion sits off the origin: 0.155 um down on an nfet and
0.18 um up on a pfet, whatever the width. Every device landed that far into the gap, and the
pfets' diffusion crossed into the nfet row.

The fix places an nfet's origin at (top of the nfet row - w/2 + 0.155) and a pfet's at
(bottom of the pfet row + w/2 - 0.18). The gate pads then lie where the rows' gate straps
expect them, and the rows came out free of errors.

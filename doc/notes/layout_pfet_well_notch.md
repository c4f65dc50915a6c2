# N-well notches under the pfet row

After the devices sat in their rows, Magic's DRC still reported n-well spacing under 1.27 um
(nwell.2a) between neighbouring pfets, 0.18 to 0.5 um below the pfet diffusion.

The pfet generator draws its own n-well 0.5 um past the diffusion on the gate pad's side,
while the row's n-well stopped 0.18 um below the diffusion, the least enclosure. Each pfet's
well stuck out of the row's well, and the tongues of neighbouring columns, about 1 um apart,
broke the well spacing rule.

The fix starts the row's n-well 0.52 um below the pfet diffusion, over the generator's wells.
The nfet diffusion is still 0.7 um from the well, above the 0.34 um rule.

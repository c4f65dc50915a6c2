# Replica column ends and the capacitor's contact pad

When the replica column and the RBL capacitor joined the logic rows, Magic's DRC reported
four faults: diffusion overhang of the end cells under 0.25 um (poly.7), diffusion around the
end contacts under 0.04 um (licon.5a), the substrate tap around its contacts under 0.12 um in
one direction (licon.7), and a metal3 pad under 0.24 um2 (met3.6).

The column's diffusion stopped 0.085 um inside the first and last contact rows, which left
0.215 um of diffusion past the end gates and cut the end contacts. The tap strip was 0.34 um
wide round 0.17 um contacts, 0.085 um a side. The metal3 pad under the via3 that takes the
capacitor's top plate to RBL was 0.4 um square, 0.16 um2.

The diffusion now runs 0.05 um past the end contact rows (0.35 um past the end gates), the tap
strip is 0.42 um wide and reaches 0.1 um past the column, and the pad is 0.5 um square.

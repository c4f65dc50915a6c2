# rom_sa layout: first DRC errors and a wrong-sized device

Seen, in Magic's full rules on layout/rom_sa.tcl:
- Metal1 spacing 0.125 um between the via on DP's descent in the pair channel and DN's strap.
- Metal1 width and metal2 spacing errors where a 0.14 um jog met a 0.23 um strap or a via pad
  at a corner, and a notch of 0.04 um beside the via that takes DP to its reset device.
- li.5 on the tap rows: the tap contacts had local interconnect only over the cuts.
- Metal2 spacing 0.12 um between the ground strap at the cell's edge and the OUTP line to the
  output inverter.
- In a first trial of the script a pair device came out 200 times too small. The kit's
  generator draws in the units that are set when it is called, and the script had set microns.

Cause and fix: square via pads of 0.32 um were wider than needed. Via1 pads are now 0.26 by
0.32 um, long along the wire, and jogs are as wide as the straps they join, with the jog to
DP's reset as tall as the via. Each tap row has a local interconnect bar 0.33 um tall over its
contacts. The ground straps moved to 5.0 um from the centre. The generator is called in
internal units and the script returns to microns after it. Magic and KLayout then reported no
errors.

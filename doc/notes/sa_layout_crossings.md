# rom_sa layout: the DP/DN and SL/RL crossings gave +1 to +2 mV of offset

Seen: after the OUTP/OUTN shields, sa_offset on the extracted rom_sa with no mismatch read
+0.42 mV at tt, +1.13 at ff_hot and +1.26 at fs. The schematic reads -0.72, -0.51 and -0.16. The
30-sample mean at fs was +2.06 mV, over the 2 mV budget.

Cause: each crossing kept one net on one track across the whole crossing, so the two nets of a
pair saw different surroundings.
- DP ran on the upper track of the channel, over row 1's gate pads, and DN ran on the lower one.
  Magic gave DP 4.06 fF and DN 3.96 fF. The couplings were RL-DP 249 aF against SL-DN 174, and
  SL-DP 442 against RL-DN 404.
- SL's metal2 crossing ran 0.6 um above RL's. The upper line got 88 aF more to ground: SL-VSS was
  1508 aF against 1420 for RL-VSS. Swapping the two heights swapped the difference.

With the netlist edited by hand at tt: averaging SL's couplings to DP and DN with their mirrors
moved the offset from +0.42 to -1.54 mV. Averaging SL-VSS with RL-VSS moved it to +1.40 mV, and
averaging every mirrored pair gave -0.33 mV.

A first fix made the DP crossing an m3 z over DN's m2. The m3 coupled 92 aF from DP to each of
SL and RL, through their m3 lines in the channel, and the offset became +3.98 mV.

Fix: the tracks of each pair are now mirror images. Each net uses the upper track on one side of
x = 0 and the lower track on the other, and a small z at x = 0 joins them.
- In the channel, DP's z is on m2 over DN's on m1. To free the channel's middle for the m1 z, row
  1's contact 3 now reaches the tail through an m1 bar over row 1, not through the channel.
- Above row 1, SL's z is on m2 under RL's m3 step. The tracks are raised clear of the bar, and
  the cell is 0.2 um taller: 222.96 um2.

Magic now gives DP 3.82 fF and DN 3.88 fF. RL-DP is 197.3 aF against 197.4 for SL-DN. SL-VSS is
1482 aF against 1472 for RL-VSS. What remains is the layer of the z:
- DN's m1 z has 38 aF more to the tail and 27 aF more to ground.
- DP's m2 z has 16 aF more to SAE.

Result: with no mismatch the offset is -0.37 mV at tt, -0.37 at ff_hot and -0.25 at fs. The
30-sample means are +0.12 mV at tt, -0.07 at ss_cold, +0.48 at ff_hot, -0.02 at sf and +0.59 at
fs. rl_sl_cin_match is 0.35%, and `signoff run signoff/rom_sa.toml` passes.

Hazard in the figure: the bench's 200 ps step puts about 0.5 mV of jitter on SL - RL at the SAE
edge from one trial to the next, so its last bracket can be 1.2 mV wide. With a 10 ps maximum
step, in a scratch copy of the deck, the extracted cell reads -0.31 mV at tt, -0.36 at ff_hot and
-0.17 at fs. The schematic reads -0.37, -0.46 and -0.20. The two differ by 0.1 mV or less.

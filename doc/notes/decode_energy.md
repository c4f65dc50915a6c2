# Row decode energy against its budget

The plan's energy table (wander-rom architecture, Energy) gives rom_predec 0.10 pJ a read and
rom_rowdec with the wordline 0.25 pJ. The energy split bench at tt (rom_sa and rom_timing
extracted, the other blocks on their schematics) gives, in pJ a read:

| part | before (commit 19755f9) | after | budget |
|---|---|---|---|
| rom_predec | 0.437 (0.353 reference, 0.521 data) | 0.221 (0.213, 0.229) | 0.10 |
| rom_rowdec and wordline | 0.338 (0.397, 0.280) | 0.345 (0.344, 0.346) | 0.25 |
| rom_timing | 2.237 | 2.196 | 0.60 |
| latches and START | 0.327 | 0.310 | 0.13 |
| precharge and lines | 0.235 | 0.245 | 0.21 |
| column select and mux | 0.188 | 0.190 | 0.05 |
| total | 5.199 | 4.941 | 2.02 |

The predecoder's lines now swing once a read with no pulse in precharge
(doc/notes/predec_lines_in_precharge.md). rom_timing takes 0.041 pJ less because DONE drives a
3.2 um nfet and a 0.42 um pfet in each pb gate where it drove 3 um of each, and WDC 1.5 um and
0.42 um where it drove 2 um and 0.6 um. The latches take 0.017 pJ less, since the address
inverters behind them are smaller, although START now drives five NAND inputs.

Neither budget is in reach on this cell and these timing rows. A wordline of 17 gates of
0.42/1.5 um with its wire takes 66.7 fF of charge from 0 to 1.8 V (a source driving one
wordline of the array with its bitlines at the supply, tt), 0.216 pJ a read before any driver.
The driver that meets the 150 ps rise behind the real delayed start (11.5 um pfet, 4.5 um nfet)
puts 20 fF on the row gate's output, and the row gate and driver pass current across their
edges. In the predecoder the budget is 31 fF of full swing a read. The pb line alone carries four
row gates' 5.5 um pfets and 1.3 um nfets, which end the wordline within the old trip to fall
time, and the pa line four 1.6 um nfets. In the split's pattern, which changes the row and REF
every read, the address inverters, the decode NANDs and the START gating add about 0.07 pJ.

The rowdec part rose by 0.007 pJ. The old blocks took 0.280 pJ in a data read, and the extra in
reference reads came from the pa pulses in precharge. The faster wordline (rise from 167 to 149
ps in the rowdec bench at tt) costs the difference: a driver of 16 um against 12 um, and the row
gates that drive it.

The split's pattern alternates a reference word and a data word on another row, so it changes
REF and three address bits every read, which is where the old pa pulses came from. The macro
bench's train reads the words in order with REF low, and there the old blocks swung each line
once a read too: at tt its energy per read went from 4.947 to 4.902 pJ, and at ss_cold from
3.902 to 3.856 pJ (macro bench, no mismatch samples, rom_sa and rom_timing extracted).

At ff_hot the energy split gives rom_rowdec 1.163 pJ a read against 0.963 pJ before, and
rom_predec 0.303 pJ against 0.660 pJ (total 7.966 against 8.212 pJ). With every line low,
rom_rowdec draws 35.2 uA at ff_hot against 25.1 uA before (an operating point of the block with
the array's gates, bitlines at the supply), 0.70 pJ of every 10 ns read. It flows through the
idle drivers' pfets into wordlines that their nfets hold low, and the pfets are now 11.5 um wide
against 8 um. At tt the same current is 0.021 uA.

The pb gate's pull-up was later widened to 2.0 and 1.0 um, because a late address missed the
read with the smaller one (doc/notes/pin_setup_slow_pb.md); that put rom_predec at 0.228 pJ and
rom_timing at 2.187 pJ a read in the energy split at tt.

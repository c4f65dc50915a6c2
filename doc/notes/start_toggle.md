# START from a toggle flop and a latch; PRE_N from START (departure from the plan)

The plan (architecture, "One read") takes PRE_N = CLK.EN and START through "a kit flop of the
address flops' kind". A dfxtp holding EN gives no edge on back-to-back enabled reads (its Q
stays high), so START would rise with the clock and not after the address decode (design
review R5 again). And PRE_N = CLK.EN rises before the address flops have switched, so the
column select could connect a wrong column for a moment.

Here the enable register is a dfxtp toggle flop (D = Q xor EN): it flips on every enabled
rising edge, and a dlxtn latch open while CLK is low holds its previous value, so
START = TQ xor TL rises one flop clock-to-Q plus one gate after every enabled edge and falls
when the clock falls. PRE_N is START buffered (`rom_predrv`): precharge ends after the
addresses have settled, and the column select (`rom_colsel`, gated by PRE_N) never opens a
wrong column. A disabled cycle does not toggle the flop: no START, precharge stays on, DOUT
holds. Flops: A x6 and the toggle flop (7 dfxtp); latches: TL, REF, TRIM x3 (5 dlxtn).

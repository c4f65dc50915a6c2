# START from a toggle flop and a latch, and PRE_N from START

The first design took PRE_N as CLK.EN and START through a kit flop of the address flops' kind.
A dfxtp holding EN gives no edge on back-to-back enabled reads because its Q stays high, so
START would rise with the clock and not after the address decode. PRE_N = CLK.EN also rises
before the address flops have switched, so the column select could connect a wrong column for a
moment.

The enable register is therefore a dfxtp toggle flop with D = Q xor EN, which flips on every
enabled rising edge, and a dlxtn latch that is open while CLK is low holds its previous value.
START = TQ xor TL then rises one flop clock-to-Q plus one gate after every enabled edge and
falls when the clock falls. PRE_N is START buffered by `rom_predrv`, so precharge ends after the
addresses have settled and the column select (`rom_colsel`, gated by PRE_N) never opens a wrong
column. A disabled cycle does not toggle the flop, so there is no START, precharge stays on and
DOUT holds. The macro has seven dfxtp flops (A x6 and the toggle flop) and five dlxtn
latches (TL, REF and TRIM x3).

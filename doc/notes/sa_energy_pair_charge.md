# rom_sa: the input pair's channel charge sets the SA's energy floor

Seen: with the pair at 4.0/1.0 and the cross NMOS at 3.0/0.5 (the sizes that the offset budget
needs), one SA with its output latch takes 215 fJ a read from its supply at tt when DOUT
toggles every read, and 193 fJ when DOUT holds. Four SAs take 0.86 pJ, against a budget of 0.25 pJ. The first 3.0/1.0 cut
took 149 fJ, and the old 12/0.4 pair 298 fJ.

Measured in a scratch bench: one rom_sa on sa_load and rom_refline, SAE and PRE_N from kit
buffers at 100 MHz, inputs of -30 and +30 mV on alternate reads, a dfxtp D pin and 5 fF on
DOUT. The SA's supply is split by branch with 0 V sources, and each branch's charge over two
reads is taken times VDD:

| branch | fJ a read |
|---|---|
| DP and DN reset (pair channel, DP and DN) | 120 |
| OUTP and OUTN reset | 35 |
| cross PMOS | 29 |
| output inverters | 11 |
| output latch and DOUT load | 21 |

Cause: each read the pair goes from cut-off to full inversion with its gates near VREF
(0.9 VDD). When the reset devices lift DP and DN at the end of the read, the channel charge
leaves through them into VDD. The floor is about 2 Cox W L (VREF - Vt) VDD, with Cox 8.3 fF/um2:
0.13 pJ for a 4 um2 pair and 0.10 pJ for a 3 um2 pair at tt. The reset branch measures 120 fJ
and 93 fJ. The other branches take about 95 fJ, so a 62 fJ share for each SA would need a pair of
well under 1 um2, whose own offset (4.9 mV at 1 um2) alone fills the 5 mV budget.

Tried before:
- Tail capacitor in place of the tail's VSS (the pair stops near threshold). With 18-76 fF
  the latch resolved 30 mV in 0.83-2.5 ns at tt (106-91 fJ), and with 18 fF it did not
  resolve at all.
- Pair sources at VSS under a PMOS-clocked latch, so the pair stays inverted. A 3/1 pair sat
  in deep triode (DP at 10 mV) and the latch decided the same way for +30 and -30 mV. With a
  weak 0.6/5 pair it took 650-820 ps at tt and did not resolve at ss_cold.

Fix: none within the budget. The offset budget is kept and the energy row carries the
difference. Meeting 0.25 pJ needs a preamplifier whose pair never reaches full inversion, for
example a dynamic preamplifier with a tail capacitor driving a separate small latch.

# rom_sa: output latch fed straight from the StrongARM nodes gave 11 mV of offset

Seen: benches/sa_offset.sp with identical dummy lines on both inputs (no load asymmetry)
printed offset_mv = +10.8 at tt with no mismatch.

Cause: a NAND SR latch driven directly by OUTN/OUTP. The Miller load that each latch node
sees depends on the state the latch holds (the NAND whose output is about to move loads its
input with its gate-drain capacitance), so the decision carried the last DOUT and the DOUT
load (a dfxtp D pin + 5 fF) on one side only.

Fix: two equal inverters (M11-M14) buffer OUTN and OUTP into SN/RN, and a NOR latch
(M15-M22) holds DOUT. Both latch nodes now see one inverter input whatever DOUT holds:
the same bench printed +0.05 mV. The inverters' threshold (~0.5 VDD) sits below the loser's
common-mode dip (~0.6 VDD) for any input beyond a few mV, so SN and RN never rise together
in a read.

# rom_sa: slow regeneration at ss_cold broke the offset search

Seen: signoff sim ... sa_offset --corner ss_cold --samples 30: sample 25 printed no offset;
trial 7 (1-2 mV from the flip) still had DOUT at 1.19 V 1.5 ns after SAE, OUTP and OUTN both
sitting at 0.7 V.

Cause: at 1.62 V, -40 C, slow corner the cross-coupled pair rests at ~0.44 VDD with its input
pair in deep triode; there both NMOS and PMOS of the latch have almost no overdrive
(Vtn + |Vtp| is close to VDD), so the regeneration time constant is ~0.15 ns (0.04 ns at tt):
1 mV in takes 0.57 ns, 10 uV 1.3 ns (identical dummy lines, no mismatch). With 50 mV of signal
the SA still resolves in 0.36 ns, so reads are not affected; the search, which closes in on
the flip, is.

Fix (bench): the decision is read 3.2 ns after SAE (~20 time constants at ss_cold), and a DOUT
still between logic levels then is taken as the flip itself, only inside the bracket of trials
that read 0 and 1. Not fixed in the circuit: lower-Vt devices are outside the product's device
set; the read path budget is met with signal.

Seen again with the 4/1 pair and the 3/0.5 cross NMOS: at ss_cold, sample 29 stopped at the last
trial. That trial was metastable with SL - RL 0.05 mV above the bracket's upper end, although
its delta was 0.23 mV lower than that end's. SL - RL is not monotonic in delta below about
0.1 mV, at the simulator's tolerance. Fix (bench): SL - RL is read by interpolation 20 ps before
SAE crosses 10% of VDD, and a metastable trial that lies less than 0.2 mV outside the bracket
gives the bracket's middle.


Seen a third time with the drawn and extracted cell: at ss_cold sample 26 and sf sample 22 the
last trial was metastable with SL - RL 0.22 to 0.25 mV above the bracket, whose two ends were
themselves out of order by 0.02 mV (sf sample 22: delta 8.44 mV read 0 at 4.246 mV, 8.91 mV
read 1 at 4.228 mV, 8.67 mV metastable at 4.475 mV). The extracted wiring couples SAE's edge
into SL and RL, and the level read 20 ps before SAE moves by a few tenths of a millivolt from
trial to trial. At ss_cold sample 26 the two ends were out of order by 0.33 mV (delta 9.38 mV read 1 at
4.19 mV, 8.91 mV read 0 at 4.52 mV). Fix (bench): the window outside the bracket is 2 mV, four
times the scatter seen; the offset is then the bracket's middle, within the scatter of the
flip.

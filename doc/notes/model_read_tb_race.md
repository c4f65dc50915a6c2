# Model bench read a word a cycle off

Seen: once `tb/model_read_tb.sv` checked each of its reads against the word addressed, every
corner failed at the first check, although the access times were those of the earlier runs.

Cause: the bench set addr right after each falling edge, in the same time step in which rom_trim
samples addr on that edge. Which value rom_trim took depended on the simulator's order, so the
bench's count of the cycles between an address and its data was off by one.

Fix: the bench moves its inputs a quarter period after the falling edge, as the logic bench
does, and stops with $fatal when the model misreads a word or moves no DOUT bit in a read.

# The SA's reset left SL and RL 10 mV high at the next read

With a minimum precharge device (0.42/0.15) on each bitline and on RL's dummy bitline, and SL
restored only through its mux device, the ladder bench at ss_cold (rom_sa and rom_timing
extracted) gave VDD less RL at SAE of 0.093 VDD against the row's 0.097, and the saved lines
were up to 36 mV off their level 4 ns after PRE_N fell (2 mV allowed).

PRE_N falls about 0.4 ns before SAE. The SA's reset then returns the charge that its input pair
took at SAE, and it lands on SL and RL with their precharge devices already on. SL rose 90 mV
above VDD at ss_cold and RL as far above VREF, and the only way back was through a 0.42 um device
and the mux in series, with a time constant of about 1 ns. At the next read SL was still 10 mV
above VDD and RL 10 to 14 mV above VREF. The error was common-mode, but VDD less RL, which the
threshold row takes, lost it whole.

A wider device cures the restore and costs the read-start kick, which grows with its width: in
scratch runs of the ladder deck at ss_cold a 2.0 um device on each bitline left 1 mV at the read
but kicked RL up 15 mV, and VDD less RL fell to 0.090 VDD.

The fix has three parts. SL and RL get a precharge device of their own on the SA side, where the
reset's charge lands. Every device is 0.6 um, which restores a bitline from 0.23 V at ss_cold
within 0.2 mV in 4 ns (0.42 um left 7 mV). A dummy device of half the width that turns off on a
line (0.6 um, source and drain on SL or RL, gate on PRE, the complement of PRE_N made by one kit
inverter in rom_precharge) takes back the channel charge at the read start. In the ladder bench
at the five corners (rom_sa and rom_timing extracted), VDD less RL at SAE is now 0.1001 VDD
(ss_cold) to 0.110 VDD, the lines are back within 0.8 to 1.8 mV 4 ns after PRE_N falls. In
scratch runs of the ladder deck the read-start kick on RL is +0.3 mV at ss_cold and -1.0 mV at
ff_hot (-0.2 mV at tt with a 1.8 um mux device), within 0.6 mV of SL's. PRE_N carries 19.9 fF of
these gates at tt against 23.2 fF before (scratch bench of PRE_N's charge on a rise).

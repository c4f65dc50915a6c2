# The search from a settled supply lands on the same code

The macro bench normally ramps both supplies from 0 V in 60 ns, so the reference divider and its
decoupling start from nothing and rom_trim's 32-cycle wait is all the time VREF gets before the
first reference read. With `settled = 1` the same bench starts from an operating point at the
full supply instead, so VREF and the dummy lines are settled before reset ends.

Both runs used `benches/macro.sp` at tt on the schematic netlist of the tree before the SAE gate
was resized (commit ec078c7), with a 100 ps time-step bound.

| start | trim_code | trim_fail | ready at | bit errors | signal at SAE | stored-0 swing at SAE |
|---|---|---|---|---|---|---|
| supply ramp from 0 V | 4 | 0 | 790 ns | 0 | 164 mV | 327 to 358 mV |
| settled supply | 4 | 0 | 770 ns | 0 | 165 mV | 325 to 360 mV |

The search passes first at code 3 in both runs and adds the guard code, so the ramp costs no
code at tt. The slow corner was not run from a settled supply.

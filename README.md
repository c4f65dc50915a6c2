# wander-rom

wander-rom is a 256-bit mask-programmed NOR ROM macro for SKY130 (sky130A: nfet_01v8,
pfet_01v8, res_high_po, cap_mim_m3_1, sky130_fd_sc_hd flops and latches): 64 words of 4 bits,
one read a clock at 100 MHz, 1.62 to 1.98 V, -40 to 125 C. It holds boot constants and microcode
patches beside a control processor.

Its read does not end after a fixed inverter delay. A replica bitline, discharged by a
trim-selected set of always-on cells built like the data cells, trips a detector that ends the
wordline and fires the sense amplifiers, so the bitline swing the sense amplifiers see tracks
the cells and the lines over process, supply and temperature. A start-up search (`rom_trim`)
picks the replica code: it steps the code up from the shortest pulse until the checkerboard
reference row reads right twice, then adds one code of guard. A tester can force the code.

## Block diagram

```
 clk rst_n addr[5:0] cen_n trim_force trim_in[2:0]        ready trim_code[2:0] trim_fail
  |    |      |        |       |          |                  ^        ^           ^
 +v----v------v--------v-------v----------v------------------+--------+-----------+--+
 | rom_trim (rtl/rom_trim.sv): 32-cycle wait, codes 0..7, 8 reference reads a code,    |
 | +1 guard; outputs launched on the falling edge, DOUT sampled on the rising edge     |
 +---+----------+--------+---------+--------------------------------^-----------------+
     | A[5:0]   | CEN_N  | REF     | TRIM[2:0]                      | DOUT[3:0]
 +---v----------v--------v---------v--------------------------------+-----------------+
 | rom_macro (spice/rom_macro.spice), transistors                                      |
 |  dfxtp x6 (A), START = toggle flop xor latch; dlxtn REF/TRIM open in precharge      |
 |  rom_predec -> rom_rowdec -> WL[15:0], WLREF  -> rom_array (generated, 17x16)       |
 |  rom_colsel -> rom_colmux (4:1 PMOS) -> SL[3:0]; rom_precharge; rom_vref (0.9 VDD)  |
 |  rom_refline x4 (RL: dummy SL+BL from VREF) ; rom_sa x4 (StrongARM + latch) -> DOUT |
 |  rom_timing: rom_trimdec -> 6 replica groups (rom_replica) -> RBL -> rom_det (DONE) |
 |    WLEN = START.DONE_N ends the wordline; SAE = START.(DONE through a row-path copy)|
 +-------------------------------------------------------------------------------------+
```

## Results

Every figure comes from `signoff` runs of the benches below on the schematic netlists
(xschem leaf cells with junction areas and estimated wire loads, SPICE above them); nothing is
drawn or extracted yet. "Pending" rows are listed, with their reasons, in `signoff/pending`.

| row | limit | figure (run: bench, corner, netlist) | status |
|---|---|---|---|
| bit errors, search then 64 words at 100 MHz | 0 at every corner | 0 at tt, ss_cold, ff_hot, sf, fs and 5 mismatch samples at tt (macro, schematic) | met |
| search landing | codes 2-5 | trim_code 3 at tt (first pass at code 2); 1 at ss_cold and sf (macro, schematic) | tt met; listed |
| access time at typical | <= 2.5 ns | 1.54 ns (macro, tt, schematic) | met |
| access time at 1.62 V, -40 C, ss | <= 5.0 ns (stretch 3.5) | 2.35 ns (macro, ss_cold, schematic; not yet extracted) | met on the schematic |
| energy per read at tt | <= 1.5 pJ | 3.56 pJ (macro, tt, schematic) | pending |
| worst signal at SAE | >= 50 mV | -70 mV at ss_cold, -2 mV at tt (macro, schematic) | pending |
| SA offset sigma / mean | read margin budget | sigma 3.1-3.3 mV, mean -1.1 to -0.1 mV (sa_offset, 30 samples, 5 corners, schematic) | met |
| read margin | >= 50 mV | -86 mV: worst signal less abs(mean) and 4.5 sigma of offset (goal over the runs above) | pending |
| swing spread | <= 2.0 (stretch 1.5) | 663 / 24 mV = 27 (macro, ff_hot / ss_cold, schematic) | pending |
| swing step at the landing codes | [1.50, 1.64] (project row) | 1.04-1.30 min, 1.26-1.51 max (ladder, 5 corners, schematic) | min pending |
| model against the extracted macro | within 10 % | model not built | pending |
| logic reset test | 0 unknown outputs | 0 (logic, Icarus) | met |
| logic bench around the model, flow | 0 failures; no violation, no negative slack | not built (stub bench 9 of 9 passed) | pending |
| area | reported | no layout yet | pending |

## Commands

    make          # netlist the leaf cells (xschem), check the generated array, build the logic's co-simulation models
    make check    # the project's own tests, then `signoff run` on each configuration in signoff/

The project's own tests (`make test`): the array generator (drain and gate counts, bad code
files), the macro bench's measurement (`benches/macro_measure.ctl` and
`benches/macro_post.tcl`) and the ladder bench's (`benches/ladder_measure.ctl`) on stand-ins
with known waveforms, rom_trim's self-checking and reset benches in Icarus, and both d_cosim
models in one ngspice run. Each ends with a line 'N passed, N failed'.

`make check` is the test command; `.ci/run` installs what is missing, runs it from a clean
clone and prints `signoff/pending`. A whole `signoff run` takes about an hour on 8 cores (each
macro run simulates ~1.4 us of the whole macro on transistors, about 15 minutes on one thread).

The project needs `signoff`, the sign-off command installed on this machine: it judges every
row of the specification (its locked limits are `signoff/wander_rom.limits.toml`). Only a last
line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`.

## Files

| folder | what |
|---|---|
| xschem/ | leaf cells (hand-drawn xschem schematics; sizes explained beside the devices) |
| spice/ | blocks above the leaves, hand-written SPICE; `rom_array.spice` is generated |
| rom/ | `gen_array.tcl`: code file -> array netlist and expected data |
| rtl/ | `rom_trim.sv`, the start-up search |
| tb/ | Icarus benches of rom_trim, the d_cosim wrappers, the bench driver |
| benches/ | ngspice benches: macro, ladder, sa_offset, rowdec; post scripts |
| signoff/ | the sign-off configuration, the locked limits, the pending list |
| tests/ | the project's own tests; tests/cases (test inputs), tests/faults (planted faults) |
| doc/ | datasheet, design review table, notes on design failures |

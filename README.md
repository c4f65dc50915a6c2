# wander-rom

wander-rom is a 256-bit mask-programmed NOR ROM macro for SKY130 (sky130A: nfet_01v8,
pfet_01v8, res_high_po, cap_mim_m3_1, sky130_fd_sc_hd flops and latches). It holds 64 words of
4 bits, reads one word a clock at 100 MHz, and runs from 1.62 to 1.98 V over -40 to 125 C. It
holds boot constants and microcode patches beside a control processor.

A read does not end after a fixed inverter delay. A replica bitline, discharged by a
trim-selected set of always-on cells built like the data cells, trips a detector that ends the
wordline and fires the sense amplifiers. The data wordline starts late by a quarter-size copy of
the path that ends it, so the data window equals the replica's window and the stored-0 swing
tracks the cells and the lines over process, supply and temperature. A start-up search
(`rom_trim`) picks the replica code: it steps the code up from the shortest window until the
checkerboard reference row reads right twice, then adds one code of guard. A tester can force
the code. The search is synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow
on sky130_fd_sc_hd, and a real-number model of the macro (`rtl/rom_model.sv`), with parameters
from block benches at each corner, stands for the macro around it in logic simulation.

The reference manual is doc/datasheet.md.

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
 | rom_macro (spice/rom_macro.spice), transistors; rom_model (rtl/rom_model.sv)        |
 |  dlxtn x8 (A, CEN_N, REF) open while CLK is low; START = CLK and enable (and2b)     |
 |  rom_predec: PA released by START, started by WDC (delayed start); PB ended by DONE |
 |  rom_rowdec -> WL[15:0], WLREF -> rom_array (generated, 17x16, a MIM per bitline)   |
 |  rom_colsel (static) -> rom_colmux (4:1 PMOS) -> SL[3:0]; rom_precharge, every line |
 |  rom_vref (0.9 VDD, 1.5 uA); rom_refline x4 (RL: twin of SL and its bitline)        |
 |  rom_sa x4 (StrongARM) -> DOUT                                                      |
 |  rom_trimdec -> rom_timing: 7 replica lines -> RBL -> detector and DONE latch;      |
 |    WDC = quarter copy of detector, PB gate, row gate, driver; SAE after a copy line |
 +-------------------------------------------------------------------------------------+
```

## Results

Every figure comes from `signoff run` on signoff/wander_rom.toml at commit e0aeb02 (signoff/rom_sa.toml
and signoff/rom_timing.toml are unchanged since commit 1eaca00), with rom_sa and rom_timing drawn
in Magic and their extracted netlists (capacitance only) in every bench; the other blocks are
xschem leaf cells with estimated wire loads, and SPICE above them ("extracted" below means this
core). Rows not met are listed, with their reasons, in `signoff/pending`.

| row | limit | figure (bench, corner, source) | status |
|---|---|---|---|
| bit errors, search then 64 words at 100 MHz | 0 | 0 at tt, ss_cold, ff_hot, sf, fs and in 5 mismatch samples at tt (macro, extracted) | met |
| search landing (trim_code = first pass + 1) | reported | trim_code 4 at tt, ff_hot and fs, 3 at ss_cold and sf; 4 in every sample (macro, extracted) | |
| access time at typical | at most 2.5 ns | 2.24 ns, samples up to 2.27 ns (macro, tt, extracted) | met |
| access time at 1.62 V, -40 C, ss | at most 5.0 ns (stretch 3.5) | 2.95 ns (macro, ss_cold, extracted) | met, stretch met |
| energy per read at tt | at most 1.5 pJ | 4.95 pJ (macro, tt, extracted) | pending |
| worst signal at SAE | at least 50 mV | 101 mV at ss_cold, 176 mV at tt (macro, extracted) | met |
| stored-0 swing at SAE | reported | 268 to 411 mV over the five corners (macro, extracted) | |
| swing spread | at most 2.0 (stretch 1.5) | 410.5 / 268.0 mV = 1.53 (macro, ff_hot / ss_cold, extracted) | met, stretch not met |
| SA offset sigma, mean | at most 33 mV, within 148 mV | sigma 3.8-4.4 mV, mean 0.3 to 1.1 mV (sa_offset, 30 samples, 5 corners, extracted rom_sa) | met |
| read margin | at least 50 mV | 80.4 mV: worst signal less abs(mean) and 4.5 sigma (search at the same corner) | met |
| model against the extracted macro | within 10 % at each corner | 0.03 % (tt) to 1.6 % (sf) (model bench: model against the macro's read at the model's code, extracted) | met |
| logic bench around the model | 0 failures | 0 at the five corners' parameters and four made-up sets (logic, model) | met |
| logic reset test | 0 unknown outputs | 0 (logic, Icarus) | met |
| flow: routing and antenna violations | 0 | 0 (flow, rom_trim on sky130hd) | met |
| flow: setup and hold slack, slow and fast, 5 % derate | at least 0 | 0.506 ns and 0.156 ns (flow) | met |
| energy split, four SAs (project) | at most 0.65 pJ | 1.31 pJ (energy_split, tt, extracted) | pending |
| energy split, rom_timing (project) | at most 0.60 pJ | 2.19 pJ (energy_split, tt, extracted) | pending |
| energy split, latches and START (project) | at most 0.13 pJ | 0.28 pJ (energy_split, tt) | pending |
| energy split, rom_predec (project) | at most 0.10 pJ | 0.23 pJ (energy_split, tt) | pending |
| energy split, rom_rowdec and wordline (project) | at most 0.25 pJ | 0.34 pJ (energy_split, tt) | pending |
| energy split, precharge and lines (project) | at most 0.21 pJ | 0.27 pJ (energy_split, tt) | pending |
| energy split, column select and mux (project) | at most 0.05 pJ | 0.049 pJ (energy_split, tt) | met |
| energy split, divider (project) | at most 0.03 pJ | 0.027 pJ (energy_split, tt) | met |
| energy split: reads right, branches against the single-supply twin (project) | 0 bits, within 1 % | 0 bits, -1e-5 % (energy_split, tt, extracted) | met |
| predecode lines: crossings and rises in a read (project) | at most 2 and 2 | 2 and 2 (energy_split, tt) | met |
| access stage: clock pin to START (project) | at most 200 ps at tt, 400 at ss_cold | 179 and 279 ps (model bench, model_path, extracted) | met |
| access stage: START to the data wordline (project) | at most 550 ps at tt, 1000 at ss_cold | 593 and 894 ps (model bench, model_path, extracted) | tt pending |
| access stage: SAE to DOUT (project) | at most 250 ps at tt, 500 at ss_cold | 588 and 803 ps (model bench, model_sa, extracted rom_sa) | pending |
| macro setup and hold at A, CEN_N, REF against the flow's constraints (project) | at least 0 ps of margin | 20 to 23 ps at the worst corner (pin_timing, tt, ss_cold, ff_hot, extracted) | met |
| SA offset budget (project) | sigma at most 5 mV, abs(mean) at most 2 mV | sigma 4.38 mV at ff_hot, mean 1.10 mV at sf (sa_offset, extracted) | met |
| swing step over codes 2-5 (project) | 1.50 to 1.56 | 1.16 to 1.55 over the corners (ladder, extracted) | min pending |
| stored-0 slope (project) | at most 1.2 mV/ps | 0.63 mV/ps at ff_hot (ladder, extracted); 0.68 mV/ps from the model's block benches (model bench, ff_hot) | met |
| replica window, codes 2-5 (project) | at least 150 ps | 345 ps at ff_hot (ladder, extracted) | met |
| trip to wordline fall (project) | at most 200 ps at tt | 245 ps (ladder, tt, extracted) | pending |
| residual of the window (project) | 0 to 0.12 | 0.007 (fs) to 0.069 (sf) (ladder, extracted) | met |
| SAE after the wordline is off (project) | 0 to 100 ps | 50 ps (ff_hot) to 172 ps (ss_cold) (ladder, extracted) | max pending |
| lowest bitline and RBL (project) | at least -50 mV | +116 mV and +86 mV at sf (ladder, extracted) | met |
| SL's swing against its bitline's, codes 1-4 (project) | at least 0.95 | 0.954 at sf (ladder, extracted) | met |
| VDD less RL at SAE, over VDD (project) | at least 0.097 | 0.1006 at ss_cold (ladder, extracted) | met |
| VREF against 0.9 VDD in a read (project) | at most 0.3 % | 0.23 % at sf (ladder, extracted) | met |
| lines restored 4 ns after precharge starts (project) | within 2 mV | 1.8 mV at ss_cold (ladder, extracted) | met |
| divider noise against 4kT Re(Z), VREF after power-up (project) | 0.9 to 1.1; within 0.3 % at the search's start | 1.000 to 1.001; 0.03 to 0.06 % (vref, 5 corners) | met |
| wordline rise; row decoded before the delayed start (project) | at most 150 ps at tt; at least 0 | 140 ps; 175 ps at ff_hot (rowdec, extracted rom_timing) | met |
| model lands where the macro's reference reads first pass (project) | 0 codes off | 0 at every corner (model bench, extracted) | met |
| RL's input capacitance against SL's, rom_sa (project) | at most 1 % | 0.35 % at tt (sa_cin, tt, ss_cold, ff_hot, extracted) | met |
| replica window at code 2, rom_timing alone (project) | at least 150 ps | 360 ps at ff_hot (timing_block, extracted) | met |
| area of rom_sa, rom_timing | reported | 241.6 um2 and 4099.3 um2 (layout) | |

## Commands

    make          # netlist the leaf cells (xschem), draw rom_sa and rom_timing (Magic), check the generated array, build the logic's co-simulation models
    make check    # the project's own tests, then `signoff run` on each configuration in signoff/

The project's own tests (`make test`) cover the array generator (drain, gate and capacitor
counts, bad code files), the macro, ladder and rowdec benches' measurement blocks and the energy
split's line count on stand-ins with known waveforms, the model bench's comparison and parameter
file, the pin timing bench's search and its constraint generator, rom_trim's stub, reset and
model benches in Icarus, and both d_cosim models in one ngspice run. Each ends with a line 'N passed, N failed'.
Records made outside CI are `make crossings` and `make crossings-extracted` (doc/crossings.md),
`make energy-split` (the split on the schematic; the extracted split is a sign-off bench, and
`make energy-split-extracted` reruns it for the plots), `make macro-schematic`, `make model-cases`
(the model parameters that the logic bench reads), `make macro-pins` (the macro's setup and hold
at three corners, written into the flow's constraints, flow/macro_pins.sdc) and `make plots`.
`make flow` runs rom_trim's flow alone.

`make check` is the test command. `.ci/run` installs what is missing, runs it from a clean clone
with an empty HOME and prints `signoff/pending`. On a clean clone of commit 4598fe1 with an empty
HOME the whole of `.ci/run` took 44 minutes 14 seconds on 8 cores (the aim is 30), of which
`signoff run` of signoff/wander_rom.toml took 32.7 minutes of bench runs and 10.4 minutes of
planted faults. A macro run took 14.0 to 15.5 minutes on one thread beside the others, the pin
timing bench 6.8 to 8.9 minutes a corner and the model bench 3.8 to 4.2 minutes a corner. The same
benches at commit f439523, which differs from 4598fe1 in documents alone, took 33 minutes 24
seconds in all on 8 cores, with macro runs of 10.2 to 11.0 minutes. The 4598fe1 run's energy,
access times, read margin, swing spread and SA offset sigmas equal those of the sign-off run at
commit e0aeb02 quoted above.

The project needs `signoff`, the sign-off command installed on this machine. It judges every row
of the specification, whose locked limits are `signoff/wander_rom.limits.toml`. Only a last line
of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`.

## Files

| folder | what |
|---|---|
| xschem/ | leaf cells, xschem schematics with the reasons for their sizes beside the devices; rom_timing and rom_sa are single leaves |
| layout/ | Magic Tcl scripts that draw rom_sa and rom_timing (`make layout` writes build/layout/CELL.gds) |
| spice/ | blocks above the leaves, hand-written SPICE (`rom_regs.spice`: the macro's kit latches and START gate); `rom_array.spice` is generated by `rom/gen_array.tcl` |
| rom/ | `gen_array.tcl`: code file to array netlist and expected data |
| rtl/ | `rom_trim.sv`, the start-up search; `rom_model.sv`, the macro's real-number model |
| tb/ | Icarus benches of rom_trim and the model, the d_cosim wrappers, the bench driver |
| benches/ | ngspice benches (macro, ladder, sa_offset, rowdec, vref, energy_split, the model's block benches), the model, pin timing and logic command benches, post scripts, the plain-run driver |
| flow/ | rom_trim through OpenROAD-flow-scripts: the script, its design configuration and SDC; `macro_pins.sdc` is generated by `macro_pins.tcl` |
| signoff/ | the sign-off configurations (the macro; rom_sa and rom_timing drawn), the locked limits, the pending list |
| tests/ | the project's own tests; tests/cases (test inputs), tests/faults (planted faults) |
| doc/ | datasheet, design review table, crossings, notes on design failures, plots |

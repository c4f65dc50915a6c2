# wander-rom datasheet

wander-rom is a 256-bit mask-programmed NOR ROM for SKY130 (sky130A), 64 words of 4 bits, one
read a clock at 100 MHz. Its read window is set by a replica bitline, trimmed by a start-up
search, and the data wordline starts late by a quarter-size copy of the path that ends it. The
macro (`rom_macro`) is transistor level; the search (`rom_trim`) is synthesisable SystemVerilog
that goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd; a real-number model
(`rom_model`) stands for the macro in logic simulation. The sense amplifiers and the timing block
are drawn, and every macro figure below is simulated with their extracted netlists (capacitance
only); the other blocks are xschem leaf cells with junction areas and estimated wire loads, and
SPICE above them. Figures not met are listed in `signoff/pending`.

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

The address, enable and REF latches are open while CLK is low, so the next read's row and column
are decoded during precharge, and they close on the rising edge. START, the clock and the latched
enable, rises one gate after the edge and ends precharge. The replica lines rise at once, and the
data row starts when WDC falls. The selected replica cells discharge RBL; the detector sets DONE,
which ends the PB line and so the data wordline, and ends the replica lines. SAE fires once a
quarter-size copy of the wordline's fall is low and DONE is latched. The four StrongARM sense
amplifiers compare SL, the selected bitline through its PMOS mux, with RL, a dummy line built
like SL and its bitline and sampled from VREF (0.9 VDD) in precharge. The clock's falling edge
ends the read and starts precharge, which restores every bitline, SL and RL through devices of
their own. The column select follows the latched address alone, so a mux line switches only when
the column changes. TRIM is not latched: it must be steady while CLK is high.

## Pins

rom_macro (`spice/rom_macro.spice`):

| pin | dir | range / level | function |
|---|---|---|---|
| VDD | supply | 1.62-1.98 V | supply |
| VSS | supply | 0 V | ground |
| CLK | in | CMOS, VDD | clock, 100 MHz, 50 % duty; a read runs in its high phase |
| CEN_N | in | CMOS | enable, active low; latch open while CLK is low, held from the rising edge |
| A[5:0] | in | CMOS | word address, latch open while CLK is low, held from the rising edge; row A[5:2], column A[1:0] |
| REF | in | CMOS | read the reference row (words 1010, 0101, 1010, 0101 for A[1:0] = 0..3); latch open while CLK is low |
| TRIM[2:0] | in | CMOS | replica code 0 (shortest read) to 7 (longest); not latched, steady while CLK is high |
| DOUT[3:0] | out | CMOS | data, valid an access time after the rising edge, held until the next enabled read; load: a sky130_fd_sc_hd__dfxtp_1 D pin and 5 fF |

rom_trim (`rtl/rom_trim.sv`):

| pin | dir | function |
|---|---|---|
| clk | in | clock, 100 MHz |
| rst_n | in | asynchronous reset, active low; its release must come from a reset synchroniser on clk |
| addr[5:0], cen_n | in | user read, passed to the macro once ready = 1 |
| trim_force, trim_in[2:0] | in | tester override of the code, from the read after ready = 1 (ignored while searching) |
| dout[3:0] | in | the macro's DOUT |
| m_a[5:0], m_cen_n, m_ref, m_trim[2:0] | out | to the macro's pins, launched on the falling clock edge |
| ready | out | search done; user reads pass |
| trim_code[2:0] | out | code chosen by the search (first passing code + 1) |
| trim_fail | out | no code passed, or only code 7: code 7 is used |

## Operating conditions

VDD 1.62 to 1.98 V, -40 to 125 C, 100 MHz, 50 % duty. The corners judged are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, res/cap high), ff_hot (ff, 1.98 V, 125 C, res/cap low), sf (1.62 V,
-40 C) and fs (1.98 V, 125 C). Sense-amplifier offset is untrimmed. The crossings of the ranges
are run outside CI (doc/crossings.md).

## Timing

Access is taken from the clock's 50 % point at the macro pin to the last toggling DOUT bit's
50 % point, with the DOUT load above.

| figure | tt | ss_cold | ff_hot | sf | fs | run |
|---|---|---|---|---|---|---|
| access, search then 64 words (ns) | 2.24 | 2.95 | 1.86 | 2.52 | 2.19 | macro, extracted |
| trim code chosen by the search | 4 | 3 | 4 | 3 | 4 | macro, extracted |
| access, search then 64 words (ns) | 1.83 | 2.58 | 1.53 | 2.18 | 1.82 | macro, schematic |
| trim code chosen by the search | 5 | 5 | 5 | 5 | 5 | macro, schematic |
| access, words 2 and 3 at the model's code (ns) | 2.25 | 3.22 | 1.86 | 2.55 | 2.20 | model bench, macro read, extracted |
| the same read in the model (ns) | 2.25 | 3.19 | 1.86 | 2.50 | 2.19 | model bench, model |
| model's code | 4 | 4 | 4 | 3 | 4 | model bench, model |
| clock pin to START (ps) | 179 | 279 | 142 | 231 | 164 | model bench, model_path, extracted |
| replica window, shortest over codes 2-5 (ps) | 391 | 509 | 345 | 420 | 419 | ladder, extracted |
| trip to data wordline fall, longest over codes 2-5 (ps) | 245 | 380 | 175 | 329 | 209 | ladder, extracted |

The search lands on code 4 at tt and 3 at ss_cold in the macro bench; the model bench's eight
reference reads at code 2 fail at ss_cold, where code 2's swing sits within 2 mV of VDD less RL
at SAE (ladder, extracted), so the model and those reads land on 4 (doc/notes/model_landing.md).

The macro's inputs are launched by rom_trim on the falling edge, so they have about half a
period of setup at the macro's latches. The pin timing bench (`benches/pin_timing.tcl`) finds
the macro's own setup and hold by a search over short transistor runs of the extracted macro:
setup is the latest input edge before the clock pin's rise that still reads right, and hold the
earliest change after it that does not disturb the read (negative: the input may change before
the edge). `make macro-pins` writes the worst of tt, ss_cold and ff_hot plus 20 ps, rounded up to
10 ps, into `flow/macro_pins.sdc`, which the flow's SDC sources, and rows pin_setup_a to
pin_setup_trim hold each bench figure within it.

| pin | setup (ps) tt / ss_cold / ff_hot | hold (ps) tt / ss_cold / ff_hot | flow's constraint (setup, hold) |
|---|---|---|---|
| A[5:0] | 130 / 248 / 99 | -57 / -113 / -40 | 0.27 ns, -0.02 ns |
| CEN_N | 148 / 257 / 105 | -58 / -117 / -41 | 0.28 ns, -0.02 ns |
| REF | 134 / 380 / 99 | -58 / -117 / -41 | 0.40 ns, -0.02 ns |
| TRIM[2:0] | 270 / 464 / 213 (through the trim decoder) | steady while CLK is high | 0.49 ns; launched on the falling edge |
| DOUT[3:0] | valid 2.945 ns after CLK at most | held until about 1.857 ns after CLK, the fastest access (a falling bit leads it by up to 27 ps, model_sa, ff_hot) | access at ss_cold and ff_hot (macro, extracted) |

An input that meets its setup only just can delay the read: CEN_N falling close to the edge
delays START and so DOUT. The DOUT figures assume inputs well ahead of their setup, as rom_trim
gives them. DOUT changes only in an enabled read, an access time after the rising edge, and
holds otherwise.

## Trim interface

TRIM = c selects a set of replica lines (table in `spice/rom_trimdec.spice`); the code's replica
strength falls from c = 0 (about 13 cells) to c = 6 (one cell), with the swing steps over codes 2-5
given under Figures, while c = 7 (two cells, each under an always-on cell) is about as strong as
code 6, so a first pass at code 6 lands on code 7 with almost no guard and without trim_fail. After
reset rom_trim waits 32 cycles for VREF, then reads the four reference words twice at each code
from 0 up, each read checked at the next rising edge. The first code whose eight reads are right,
plus one, is kept, and ready rises 42 + 9c cycles after reset for a first pass at code c. A pass
only at code 7, or none, gives code 7 and trim_fail. The code fits the supply and temperature of
its search, and every margin, signal and swing figure here comes from a search at the read's own
corner; the macro bench searches at each corner and holds no code across the ranges. A code found
at 1.62 V and -40 C and kept while the part reaches 1.98 V and 125 C still reads right, but its
read margin falls below the specification's 50 mV: VDD less RL is a tenth of the supply, while a
kept code's swing does not grow with it. Reset rom_trim to search again once supply or temperature
have moved.
While searching the user inputs are ignored. With trim_force = 1 the macro takes trim_in from
the next read after ready; trim_code keeps the search's result.

## Model

`rtl/rom_model.sv` has the macro's pins and reads its parameters from a file (+model_params=)
and the ROM contents from the array generator's expected data (+rom_words=). A read at code c
runs, from the clock edge:

    t_trip   = t_clk_start + t_start_rl + c_rbl v_trip / i_rep(c)
    t_window = t_trip + t_trip_fall - (t_clk_start + t_start_wl)
    t_sae    = t_trip + t_trip_sae
    swing0   = i_cell (t_window - t_wl_edge) / c_line + 16 i_leak (t_sae - t_clk_start) / c_line

A stored 1 drops by the leakage term alone. Each bit reads 1 when SL - RL, with RL at
VDD - v_ref_drop, is above sa_offset, and DOUT moves t_sa_rise or t_sa_fall after SAE. A trip
after the clock's fall fires no SAE, and DOUT holds.

The model bench (`benches/model.sh`, a command bench of signoff/wander_rom.toml) runs five block
benches at each corner on the sign-off netlists, writes the parameters, runs the model through
the search and six user reads of words 2 and 3 (every bit toggles), reads the macro itself at the
model's code in the same run, and prints the access error. It then reads the macro's four
reference words twice at the model's first passing code and twice at the code below
(`benches/model_landing.sp`): the macro's own first pass must be the model's (row
model_landing).

The replica bench lets RBL fall freely at every code and times each code's window from code 3's
first line at 90 % to the trip; the parameter file shifts every window by the path bench's own
code 3 window, whose DONE, PRE_N and SAE carry the macro's loads, and gives
i_rep(c) = c_rbl v_trip / window(c). The path bench reads word 2 on the macro's own column, lines,
dummy lines, divider and SAs, and t_wl_edge is its data window less the time in which i_cell
gives that read's stored-0 signal at SAE plus v_ref_drop on c_line, so it holds what the line
loses on the wordline's edges and what SL and RL see as the SAs fire.

| parameter | block bench | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|
| v_ref_drop (mV) | model_column: VDD less VREF | 180 | 162 | 198 | 162 | 198 |
| i_cell (uA) | model_column: cell, wordline at VDD, line 150 mV down | 36.4 | 30.2 | 39.6 | 39.1 | 31.4 |
| i_leak (pA) | model_column: cell, gate at VSS, line at VDD | 1.9 | 1.6 | 28.9 | 1.6 | 14.3 |
| c_line (fF) | model_column: SL and bitline through the mux, 10 MHz | 62.9 | 68.4 | 58.6 | 62.8 | 63.6 |
| c_rbl (fF) | model_replica: charge of a 40 mV step | 48.2 | 45.5 | 52.5 | 45.4 | 53.2 |
| v_trip (mV) | model_replica: RBL's drop at the trip, code 3 | 1105 | 1197 | 1005 | 1208 | 975 |
| i_rep(3) (uA) | model_replica and model_path: free discharge, window shifted to the path bench's | 130 | 96 | 148 | 126 | 115 |
| t_clk_start (ps) | model_path: CLK to START | 179 | 279 | 142 | 231 | 164 |
| t_start_rl (ps) | model_path: START to the first line's 90 % | 491 | 726 | 396 | 673 | 436 |
| t_start_wl (ps) | model_path: START to the data wordline | 593 | 894 | 464 | 804 | 529 |
| t_wl_edge (ps) | model_path: a stored 0's signal at SAE on the macro's column | 126 | 167 | 106 | 157 | 120 |
| t_trip_fall (ps) | model_path: trip to the wordline's fall | 231 | 346 | 172 | 310 | 198 |
| t_trip_sae (ps) | model_path: trip to SAE | 357 | 542 | 272 | 491 | 308 |
| t_sa_rise, t_sa_fall (ps) | model_sa: SAE to DOUT, 100 mV | 588, 546 | 803, 729 | 488, 461 | 675, 590 | 573, 550 |
| sa_offset (mV) | sa_offset, no mismatch | -0.12 | 0.01 | 0.40 | 0.48 | 0.38 |
| access error (%) | model bench | 0.03 | 1.05 | 0.11 | 1.60 | 0.25 |
| landing against the macro's reference reads (codes) | model bench | 0 | 0 | 0 | 0 | 0 |

The parameter files of each corner are kept in tests/cases/model (`make model-cases`), where the
logic bench reads them. Figures from the model bench at commit 508ffd0 (`make model-cases`,
extracted); the sign-off run at commit e0aeb02 gave the same access errors.

## Logic and flow

rom_trim's self-checking bench (`tb/rom_trim_model_tb.sv`, run by `benches/logic.sh`) drives the
model with each corner's parameters and with four made-up sets (no pass, passes only at codes 0,
6 and 7). A second model instance, read directly, finds the expected landing. The bench checks
the landing and trim_fail, trim_force and trim_in before and after ready, reset at four points
of the search, disabled cycles, user inputs toggled during the search, and all 64 words through
rom_trim at the landed code: 0 failures in 2,533 checks. The Icarus reset test finds no unknown
output after reset.

`flow/rom_trim.tcl` takes rom_trim through OpenROAD-flow-scripts (platform sky130hd) to detailed
routing at 100 MHz, with the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty and a 5 %
derate, and times the routed block at each corner in its own session. The flow's `make lvs`
fails as installed, so it is not run.

| figure | value | run |
|---|---|---|
| routing and antenna violations | 0 | flow |
| worst setup slack, slow and fast | 0.506 ns (slow: ready and trim_code against the 2 ns user budget) | flow |
| worst hold slack, slow and fast | 0.156 ns (fast: m_a[0] to chk_odd) | flow |
| size | 128 cells after synthesis (1378 um2); 1852 um2 of cells after placement, clock tree and repair, 59 % of the core | flow |

## Figures

Every row of the specification and of the project, with its figure, source and run. The run is
`signoff run` of signoff/wander_rom.toml at commit e0aeb02 (signoff/rom_sa.toml and
signoff/rom_timing.toml are unchanged since commit 1eaca00); "extracted" means rom_sa and
rom_timing extracted in the macro.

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

Energy is per read of the 64-word train at 100 MHz (two disabled cycles included), from the
macro's own supply, divider current included. Its split by supply branch is a bench of the
sign-off and is plotted below; the parts' budgets are the plan's (doc/notes/energy.md).

Five planted faults are run by `signoff run`: the RBL restore device gated by PRE_N (caught by
row ladder_rbl_lowest), a bitline capacitor dropped by the array generator (caught by
ladder_bl_lowest; its entry against the model's line slope is no longer caught, because the line
without its capacitor now stays within the slope budget, and is listed in signoff/pending), the
START gate at the kit's smallest drive (caught by access_clk_start_tt in the model bench), a
missing via under SAE in rom_sa's layout (LVS), and a check flag in rom_trim that is never
cleared between codes (logic_bench).

## Plots

The plots are generated by `doc/plots/plot_figures.py` (`make plots`) from the sign-off run in
build/signoff/wander_rom, or from `signoff sim` runs of the same benches named on its command
line, the schematic macro runs (`make macro-schematic`) and the energy split on the sign-off
netlists (`make energy-split-extracted`). The plots below come from `signoff sim` runs of the
ladder, macro, model and sa_offset benches at commit 4a43ca8, whose circuits and benches are
those of the sign-off run at commit e0aeb02.

![stored-0 swing against trim code](plots/ladder_swing.png)

Stored-0 swing at SAE against the trim code (ladder, five corners, extracted).

![access time at each corner](plots/access_corners.png)

Access at each corner: the macro bench after its own search on the schematic and extracted
netlists, and the model bench's read of words 2 and 3 at the model's code, in the macro
(extracted) and in the model.

![swing and signal at each corner](plots/swing_signal_corners.png)

Smallest and largest stored-0 swing and the worst signal at SAE over the 64 words (macro, five
corners, extracted).

![SA offset samples](plots/sa_offset_hist.png)

Input-referred offset of rom_sa on its lines, 30 mismatch samples at each corner (sa_offset,
extracted rom_sa).

![energy split](plots/energy_split.png)

Energy per read at tt by supply branch (energy_split, tt, extracted): the macro's blocks on
supplies of their own beside a single-supply macro, reads of reference word 0 and data word 21.
The branches add up to the single-supply macro's 4.69 pJ; the macro bench's 4.95 pJ is the mean
over its 64-word train at code 4 with two disabled cycles.

## Layout

The sense amplifier and the timing block are drawn in Magic by `layout/rom_sa.tcl` and
`layout/rom_timing.tcl` (`make layout`), checked by `signoff run` on their own configurations
(signoff/rom_sa.toml, signoff/rom_timing.toml): zero DRC errors in Magic and in KLayout's deck,
an LVS match in netgen, capacitance-only extraction. Their extracted netlists replace the
schematics in every bench of signoff/wander_rom.toml. The rest of the macro is schematic, with
estimated wire loads.

| block | area (um2) | extracted wiring (fF) | own row | figure |
|---|---|---|---|---|
| rom_sa (one of four) | 241.6 | 49.5 | RL's input capacitance against SL's, at most 1 % | 0.35 % (sa_cin, tt, extracted) |
| rom_timing | 4099.3 | 376.2 | replica window at code 2, at least 150 ps | 360 ps at ff_hot, up to 549 ps at ss_cold (timing_block, extracted) |

rom_sa's input pair is two rows of six fingers, D A A B B D over D B B A A D, with a common tail
and tied dummies; every track of a pair is mirrored about the cell's axis. rom_timing's replica
column is a strip of W 0.42, L 1.5 um cells at a 1.8 um pitch with shared contacts, as a data
column's; each replica line's driver stands beside the column at its line's height, and the
detector and its latch sit at the column's foot.

![rom_sa layout](plots/layout_rom_sa.png)

rom_sa, drawn (`doc/plots/plot_layout.py rom_sa`, from build/layout/rom_sa.gds).

![rom_timing layout](plots/layout_rom_timing.png)

rom_timing, drawn (`doc/plots/plot_layout.py rom_timing`, from build/layout/rom_timing.gds).

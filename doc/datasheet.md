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
| access, search then 64 words (ns) | 2.26 | 3.36 | 2.02 | 2.90 | 2.38 | macro, extracted |
| trim code chosen by the search | 3 | 3 | 4 | 3 | 4 | macro, extracted |
| access, search then 64 words (ns) | 2.06 | 2.98 | 1.70 | 2.54 | 2.01 | macro, schematic |
| trim code chosen by the search | 5 | 5 | 5 | 5 | 5 | macro, schematic |
| access, words 2 and 3 at the model's code (ns) | 2.49 | 3.64 | 2.03 | 2.91 | 2.74 | model bench, macro read, extracted |
| the same read in the model (ns) | 2.37 | 3.50 | 1.93 | 2.83 | 2.58 | model bench, model |
| model's code | 4 | 4 | 4 | 3 | 5 | model bench, model |
| replica window, shortest over codes 2-5 (ps) | 399 | 517 | 351 | 432 | 424 | ladder, extracted |
| trip to data wordline fall, longest (ps) | 245 | 383 | 178 | 330 | 217 | ladder, extracted |

The macro's inputs are launched by rom_trim on the falling edge, so they have half a period of
setup and hold at the macro's flops and latches. The flow times that interface with these
figures at the macro's pins:

| pin | setup (ns) | hold (ns) | source |
|---|---|---|---|
| A[5:0] | 0.7 | 0.1 | sky130_fd_sc_hd__dfxtp_1, slow and fast Liberty |
| CEN_N | 1.0 | 0.1 | inv_1 and xor2_1 to a dfxtp_4, slow and fast Liberty |
| REF, TRIM[2:0] | 0.7 | 0.8 | dlxtn_1 taken as a flop for setup; hold to PRE_N's rise, up to 0.8 ns after CLK |
| DOUT[3:0] | valid 3.355 ns after CLK at most | held 2.022 ns after CLK at least | access at ss_cold and ff_hot (macro, extracted) |

The setup and hold of A, CEN_N, REF and TRIM are the kit Liberty's figures for the cells behind
the pins; no bench sweeps them on the macro itself (signoff/pending, macro_pin_timing). DOUT
changes only in an enabled read, an access time after the rising edge, and holds otherwise.

## Trim interface

TRIM = c selects a set of replica lines; the code's replica strength falls from c = 0 (about 13
cells) to c = 7 (two cells, each under an always-on cell), with steps of about 1.5 (table in
`spice/rom_trimdec.spice`). After reset rom_trim waits 32 cycles for VREF, then reads the four
reference words twice at each code from 0 up, each read checked at the next rising edge. The
first code whose eight reads are right, plus one, is kept, and ready rises 42 + 9c cycles after
reset for a first pass at code c. A pass only at code 7, or none, gives code 7 and trim_fail.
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
| c_line (fF) | model_column: SL and bitline through the mux, 10 MHz | 53.4 | 58.8 | 49.1 | 53.0 | 54.3 |
| c_rbl (fF) | model_replica: charge of a 40 mV step | 48.2 | 45.4 | 52.5 | 45.4 | 53.2 |
| v_trip (mV) | model_replica: RBL's drop at the trip, code 3 | 1103 | 1205 | 1001 | 1210 | 974 |
| i_rep(3) (uA) | model_replica: RBL held, mean over four levels | 145 | 118 | 158 | 154 | 125 |
| t_clk_start (ps) | model_path: CLK to START | 399 | 669 | 299 | 591 | 333 |
| t_start_rl (ps) | model_path: START to the first line's 90 % | 486 | 724 | 384 | 672 | 435 |
| t_start_wl (ps) | model_path: START to the data wordline | 604 | 906 | 470 | 814 | 543 |
| t_wl_edge (ps) | model_path: probe cell on the wordline | 136 | 179 | 110 | 157 | 188 |
| t_trip_fall (ps) | model_path: trip to the wordline's fall | 230 | 357 | 172 | 311 | 206 |
| t_trip_sae (ps) | model_path: trip to SAE | 357 | 547 | 272 | 489 | 311 |
| t_sa_rise, t_sa_fall (ps) | model_sa: SAE to DOUT, 100 mV | 609, 568 | 869, 795 | 499, 471 | 724, 652 | 587, 561 |
| sa_offset (mV) | sa_offset, no mismatch | -0.33 | 0.00 | -0.61 | 0.68 | -0.55 |
| access error (%) | model bench | 4.8 | 3.9 | 5.2 | 2.7 | 5.8 |

The parameter files of each corner are kept in tests/cases/model (`make model-cases`), where the
logic bench reads them. The model's search lands one code above the macro's at tt, ss_cold and fs
(signoff/pending, model_landing).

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

Every row of the specification and of the project, with its figure, source and run. The runs
are `signoff run` of signoff/wander_rom.toml, signoff/rom_sa.toml and signoff/rom_timing.toml at
commit 1eaca00, repeated with the same figures by `.ci/run` on a clean clone of ae4bfd1;
"extracted" means rom_sa and rom_timing extracted in the macro.

| row | limit | figure (bench, corner, source) | status |
|---|---|---|---|
| bit errors, search then 64 words at 100 MHz | 0 | 0 at every corner and in 5 mismatch samples at tt (macro, extracted) | met |
| access at typical | at most 2.5 ns | 2.26 ns, samples up to 2.48 ns (macro, tt, extracted) | met |
| access at 1.62 V, -40 C, ss | at most 5.0 ns (stretch 3.5) | 3.36 ns (macro, ss_cold, extracted) | met, stretch met |
| energy per read at tt | at most 1.5 pJ | 5.18 pJ (macro, tt, extracted) | pending, out of reach (doc/notes/energy.md) |
| worst signal at SAE | at least 50 mV | 76 mV at tt (macro, extracted) | met |
| stored-0 swing at SAE | reported | 232 to 410 mV (macro, extracted) | |
| swing spread | at most 2.0 (stretch 1.5) | 1.77 (macro, ff_hot over tt, extracted) | met, stretch not met |
| SA offset sigma, mean | at most 33 mV, within 148 mV | 4.6-5.9 mV, -2.6 to -0.6 mV (sa_offset, 30 samples a corner, extracted) | met |
| read margin | at least 50 mV | 47.1 mV (goal over the rows above) | pending |
| model agreement | within 10 % at each corner | 2.7 to 5.8 % (model bench, model against extracted) | met |
| logic bench around the model | 0 failures | 0 (logic, model) | met |
| reset test | 0 unknown outputs | 0 (logic, Icarus) | met |
| flow violations | 0 | 0 (flow) | met |
| flow setup and hold slack | at least 0 | 0.506 and 0.156 ns (flow) | met |
| area of rom_sa, rom_timing | reported | 241.6 and 4099.3 um2 (layout) | |
| access stage: clock pin to START (project) | at most 400 ps at tt, 800 at ss_cold | 399 and 669 ps (model bench, model_path, extracted) | met |
| access stage: START to the data wordline (project) | at most 550 ps at tt, 1000 at ss_cold | 604 and 906 ps (model bench, model_path, extracted) | tt pending |
| access stage: SAE to DOUT (project) | at most 250 ps at tt, 500 at ss_cold | 609 and 869 ps (model bench, model_sa, extracted rom_sa) | pending |
| line slope, cell current over line capacitance (project) | at most 1.2 mV/ps at ff_hot | 0.81 mV/ps (model bench, ff_hot, extracted) | met |
| SA offset budget (project) | sigma at most 5 mV, abs(mean) at most 2 mV | sigma 5.86 mV at ff_hot, 5.73 at fs; mean -2.30 at tt, -2.57 at ff_hot, -2.50 at fs (sa_offset, extracted) | pending |
| swing step over codes 2-5 (project) | 1.50 to 1.56 | 1.17 to 1.74 over the corners (ladder, extracted) | pending |
| stored-0 slope over the window (project) | at most 1.2 mV/ps | 0.67 mV/ps at ff_hot (ladder, extracted) | met |
| replica window, codes 2-5 (project) | at least 150 ps | 351 ps at ff_hot (ladder, extracted) | met |
| trip to wordline fall (project) | at most 200 ps at tt | 245 ps (ladder, tt, extracted) | pending |
| residual of the window (project) | 0 to 0.12 | 0.007 (fs) to 0.054 (ss_cold) (ladder, extracted) | met |
| SAE after the wordline is off (project) | 0 to 100 ps | 51 ps (ff_hot) to 170 ps (ss_cold) (ladder, extracted) | max pending |
| lowest bitline and RBL (project) | at least -50 mV | +86 mV and +84 mV at sf (ladder, extracted) | met |
| RL's input capacitance against SL's, rom_sa alone (project) | at most 1 % | 0.35 % (sa_cin, extracted) | met |
| replica window at code 2, rom_timing alone (project) | at least 150 ps | 360 ps at ff_hot (timing_block, extracted) | met |

Energy is per read of the 64-word train at 100 MHz (two disabled cycles included), from the
macro's own supply, divider current included. Its split by supply branch is plotted below.

Four planted faults are caught by `signoff run`: the RBL restore device gated by PRE_N (row
ladder_rbl_lowest), a bitline capacitor dropped by the array generator (rows ladder_bl_lowest
and, in the model bench, model_line_slope), a missing via under SAE in rom_sa's layout (LVS),
and a check flag in rom_trim that is never cleared between codes (logic_bench).

## Plots

The plots are generated by `doc/plots/plot_figures.py` (`make plots`) from the sign-off run in
build/signoff/wander_rom, the schematic macro runs (`make macro-schematic`) and the energy split
on the sign-off netlists (`make energy-split-extracted`).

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
The branches add up to the single-supply macro's 5.47 pJ; the macro bench's 5.18 pJ is the mean
over its 64-word train with two disabled cycles.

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

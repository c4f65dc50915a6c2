# wander-rom datasheet

wander-rom is a 256-bit mask-programmed NOR ROM for SKY130 (sky130A), 64 words of 4 bits, one
read a clock. Its read window is set by a replica bitline, trimmed by a start-up search, and the
data wordline starts late by a quarter-size copy of the path that ends it. The sense amplifiers
and the timing block are drawn, and every figure below is simulated with their extracted
netlists (capacitance only); the other blocks are xschem leaf cells with junction areas and
estimated wire loads, and SPICE above them. Figures not met are listed in `signoff/pending`.

## Block diagram

The macro (`spice/rom_macro.spice`) registers the address and enable on the rising clock edge.
START rises a flop delay after the edge and ends precharge. The replica lines rise at once; the
data rows start when WDC, a quarter-size copy of the detector, PB gate, row gate and wordline
driver, falls. The selected replica cells discharge RBL; the detector sets DONE, which ends the
PB line and so the data wordline, and ends the replica lines. SAE fires once a quarter-size copy
line of the wordline's fall is low and DONE is latched. The four StrongARM sense amplifiers
compare SL with RL, a dummy line sampled from VREF (0.9 VDD). The clock's falling edge ends the
read and starts precharge.

## Pins

rom_macro (`spice/rom_macro.spice`), the analog macro:

| pin | dir | range / level | function |
|---|---|---|---|
| VDD | supply | 1.62-1.98 V | supply |
| VSS | supply | 0 V | ground |
| CLK | in | CMOS, VDD | clock, 100 MHz, 50 % duty; a read runs in its high phase |
| CEN_N | in | CMOS | enable, active low, sampled on the rising CLK edge |
| A[5:0] | in | CMOS | word address, sampled on the rising CLK edge; row A[5:2], column A[1:0] |
| REF | in | CMOS | read the reference row (words 1010, 0101, 1010, 0101 for A[1:0] = 0..3); latch open while CLK is low |
| TRIM[2:0] | in | CMOS | replica code 0 (shortest read) .. 7 (longest); latch open while CLK is low |
| DOUT[3:0] | out | CMOS | data, valid an access time after the rising edge, held until the next enabled read; load: a sky130_fd_sc_hd__dfxtp_1 D pin + 5 fF |

rom_trim (`rtl/rom_trim.sv`), the start-up search in front of the macro:

| pin | dir | function |
|---|---|---|
| clk, rst_n | in | clock; asynchronous active-low reset |
| addr[5:0], cen_n | in | user read, passed to the macro once ready = 1 |
| trim_force, trim_in[2:0] | in | tester override of the code, from the read after ready = 1 (ignored while searching) |
| dout[3:0] | in | the macro's DOUT |
| m_a[5:0], m_cen_n, m_ref, m_trim[2:0] | out | to the macro's pins, launched on the falling clock edge |
| ready | out | search done; user reads pass |
| trim_code[2:0] | out | code chosen by the search (first passing code + 1) |
| trim_fail | out | no code passed, or only code 7: code 7 is used |

Search: 32 cycles after reset, then for each code 0..7 the four reference words twice; the
first code whose 8 reads are right, plus one, is kept. ready rises 42 + 9c cycles after reset
for a first pass at code c.

## Conditions

VDD 1.62 to 1.98 V, -40 to 125 C, 100 MHz, 50 % duty. Corners judged: tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, res/cap high), ff_hot (ff, 1.98 V, 125 C, res/cap low), sf (1.62 V, -40 C),
fs (1.98 V, 125 C). Sense-amplifier offset is untrimmed. The crossings of the ranges are run
outside CI (doc/crossings.md).

## Timing

| figure | tt | ss_cold | ff_hot | sf | fs | run |
|---|---|---|---|---|---|---|
| access, clock 50 % to the last toggling DOUT bit 50 % (ns) | 2.26 | 3.36 | 2.02 | 2.90 | 2.38 | macro, extracted |
| trim code chosen by the search | 3 | 3 | 4 | 3 | 4 | macro, extracted |
| replica window, shortest over codes 2-5 (ps) | 399 | 517 | 351 | 432 | 424 | ladder, extracted |
| trip to data wordline fall, longest (ps) | 245 | 383 | 178 | 330 | 217 | ladder, extracted |

The macro's inputs are launched by rom_trim on the falling edge, so they have half a period
(5 ns) of setup and hold at the macro's flops. DOUT changes only in an enabled read, an access
time after the rising edge, and holds otherwise.

## Trim interface

TRIM = c selects a set of replica lines; the code's replica strength falls from c = 0 (about 13
cells) to c = 7 (two cells, each under an always-on cell), with steps of about 1.5 (table in
`spice/rom_trimdec.spice`). The search reads the four reference words twice at each code from 0
up, keeps the first passing code plus one, and raises ready; trim_fail rises when no code
below 7 passes. A tester can force the code with trim_force and trim_in once ready is high.

## Figures

| row | limit | figure (bench, corner, netlist) | status |
|---|---|---|---|
| bit errors, search then 64 words at 100 MHz | 0 | 0 at every corner and in 5 mismatch samples at tt (macro, extracted) | met |
| access at typical | <= 2.5 ns | 2.26 ns, samples up to 2.48 ns (macro, tt, extracted) | met |
| access at 1.62 V, -40 C, ss | <= 5.0 ns (stretch 3.5) | 3.36 ns (macro, ss_cold, extracted) | met, stretch met |
| energy per read at tt | <= 1.5 pJ | 5.18 pJ (macro, tt, extracted) | pending, out of reach (doc/notes/energy.md) |
| worst signal at SAE | >= 50 mV | 76 mV (macro, tt, extracted) | met |
| swing spread | <= 2.0 (stretch 1.5) | 1.77 (macro, ff_hot over tt, extracted) | met, stretch not met |
| SA offset sigma, mean | <= 33 mV, within 148 mV | 4.6-5.9 mV, -2.6 to -0.6 mV (sa_offset, 30 samples a corner, extracted rom_sa) | met |
| read margin | >= 50 mV | 47.1 mV (goal over the rows above) | pending |
| model agreement | within 10 % | model not built | pending |

Energy is per read of the 64-word train at 100 MHz (two disabled cycles included), from the
macro's own supply, divider current included. Its split by supply branch at tt, on the schematic
before the blocks were drawn, is rom_timing 1.42 pJ, rom_predec 0.49, rom_rowdec with the
wordline 0.31, four SAs 0.90, flops and latches 0.44, precharge and lines 0.20, column select and
mux 0.17, divider 0.15 (energy_split, schematic); the drawn blocks' wire adds about 1.2 pJ
(macro, tt, extracted).

## Plots

The plots are generated by `doc/plots/plot_figures.py` from the sign-off run.

![stored-0 swing against trim code](plots/ladder_swing.png)

Stored-0 swing at SAE against the trim code (ladder, five corners, rom_sa and rom_timing extracted).

![access time at each corner](plots/access_corners.png)

Access time at each corner (macro, five corners, rom_sa and rom_timing extracted).

![swing and signal at each corner](plots/swing_signal_corners.png)

Smallest and largest stored-0 swing and the worst signal at SAE over the 64 words (macro, five
corners, rom_sa and rom_timing extracted).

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

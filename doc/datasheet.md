# wander-rom datasheet

256-bit mask-programmed NOR ROM for SKY130 (sky130A), 64 words x 4 bits, one read per clock,
replica-bitline read timing trimmed by a start-up search. Status: first cut, schematic level
(xschem leaf cells with junction areas and estimated wire loads; no layout yet). Figures not
yet met are listed in `signoff/pending` and marked below.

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

VDD 1.62 to 1.98 V, -40 to 125 C, 100 MHz. Corners judged: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, res/cap high), ff_hot (ff, 1.98 V, 125 C, res/cap low), sf (1.62 V, -40 C), fs
(1.98 V, 125 C). Sense-amplifier offset is untrimmed.

## Figures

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

Notes on the figures:
- Swing and signal are sampled when SAE crosses VDD/2, which already holds part of the
  sense amplifier's common-mode kick on both SL and RL, and in this cut the sense enable fires
  before the data wordline is fully off (ladder bench: sae_after_wl_off_ps < 0), so the lines
  are still falling while the latch resolves. The reads are right at every corner, but the
  signal at SAE is not yet the 50 mV the specification asks: see signoff/pending.
- Energy is per read of the 64-word train at 100 MHz (two disabled cycles included), from the
  macro's own supply, divider current included.

## Plots

![stored-0 swing against trim code](plots/ladder_swing.png)

Stored-0 swing at SAE against the trim code (benches/ladder.sp, five corners, schematic).

![access time at each corner](plots/access_corners.png)

Access time, clock 50 % to the last toggling DOUT bit 50 % (benches/macro.sp, five corners,
schematic).

![swing and signal at each corner](plots/swing_signal_corners.png)

Smallest and largest stored-0 swing and the worst signal at SAE over the 64 words
(benches/macro.sp, five corners, schematic).

## Area

Not drawn yet: rom_sa and rom_timing are to be drawn in Magic (area rows area_sa, area_timing
are pending).

* rom_refline: the dummy reference line of one sense amplifier, built so that RL (this block
* plus its rom_rlpre) is a twin of SL plus its selected bitline: the SA's kickback is then
* common-mode (design review R6). RL is sampled from VREF by rom_rlpre (in rom_precharge) and
* floats in the read.
*   SL side in a read                          RL side
*   SL wire estimate, 16 um                    Cw_RL, 16 um
*   selected rom_mux, on (MUX_N low)           Xmon, gate at VSS: always on
*   three unselected rom_mux, off (gate VDD)   rom_rlpre M2-M4, the same devices, off (PRE_N
*                                              high), far side at VREF
*   SL precharge rom_pre, off (PRE_N high)     rom_rlpre M1, the same device, off
*   rom_sa input gate (one of the pair)        rom_sa input gate (the other)
*   -- behind the mux device --
*   bitline: 17 contacted drains, cells off    RLB: 17 rom_cell, gate at VSS (off)
*   bitline wire estimate, 17 um               Cw_RLB, 17 um (rom_array's estimate)
* The three off mux junctions and the precharge junction of the plan sit in rom_rlpre (they
* need PRE_N to switch like SL's); the bitlines have no precharge junction (rom_precharge).
* Match, C(RL)/C(SL), from a 5 fC charge step on both lines in the read state (SAE low), each
* line with its rom_sa input and its loads as in benches/sa_offset.sp, from 0.9 VDD (a one-off
* run; ~200 mV step):
*   tt 23.64/23.60 fF (0.998), ss_cold 24.23/24.21 (0.999), ff_hot 23.62/23.47 (0.994),
*   sf 23.18/23.16 (0.999), fs 24.66/24.55 (0.995): within 1% at every corner (5% required).
.subckt rom_refline RL VDD VSS
* the selected mux device's twin, always on
Xmon RLB RL VSS VDD rom_mux
* bitline twin: 17 contacted drains, cells off
Xc0 RLB VSS VSS rom_cell
Xc1 RLB VSS VSS rom_cell
Xc2 RLB VSS VSS rom_cell
Xc3 RLB VSS VSS rom_cell
Xc4 RLB VSS VSS rom_cell
Xc5 RLB VSS VSS rom_cell
Xc6 RLB VSS VSS rom_cell
Xc7 RLB VSS VSS rom_cell
Xc8 RLB VSS VSS rom_cell
Xc9 RLB VSS VSS rom_cell
Xc10 RLB VSS VSS rom_cell
Xc11 RLB VSS VSS rom_cell
Xc12 RLB VSS VSS rom_cell
Xc13 RLB VSS VSS rom_cell
Xc14 RLB VSS VSS rom_cell
Xc15 RLB VSS VSS rom_cell
Xc16 RLB VSS VSS rom_cell
* wire estimates, the same as SL's and a bitline's
Cw_RL RL VSS 1.6f  $ wire estimate: 16 um of met1 at 0.1 fF/um
Cw_RLB RLB VSS 1.7f  $ wire estimate: 17 um of met1 at 0.1 fF/um
.ends rom_refline

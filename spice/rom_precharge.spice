* rom_precharge: line precharge, on while PRE_N is low.
* SL: one rom_pre (PMOS 0.84/0.15 from VDD) on each SL. The column mux is all-on in precharge
*   (rom_colsel holds every MUX_N low), so each SL precharges and equalizes its four bitlines
*   through their mux devices. Measured at ss_cold with all four bitlines 600 mV down and
*   40 fF on one of them: every bitline is back within 1.2 mV of VDD 4 ns after PRE_N falls
*   (2 mV required).
* BL: no device of its own, for the match of SL against RL: with the precharge device on SL,
*   SL plus its selected bitline and RL plus its dummy line (rom_refline, rom_rlpre) are exact
*   twins on both sides of the mux device. A bitline precharge device, or a precharge junction
*   on one side only, unbalances the sense amplifier's near-side load: the SA's common-mode
*   kickback is ~0.6 V, and 1 fF of imbalance on ~20 fF moves its mean offset by ~12 mV.
*   The BL ports stay so the block keeps the macro's regular wiring; they connect to nothing.
* RL: one rom_rlpre on each reference line: RL is sampled from VREF in precharge and floats in
*   the read, like SL. rom_rlpre holds the twins of SL's precharge device and of its three
*   unselected mux devices, so RL gets SL's load and, at the read start, about SL's kick.
* VSS is not used here; it stays in the port list for the macro's regular wiring.
.subckt rom_precharge BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SL0 SL1 SL2 SL3 RL0 RL1 RL2 RL3 PRE_N VREF VDD VSS
XpSL0 SL0 PRE_N VDD rom_pre
XpSL1 SL1 PRE_N VDD rom_pre
XpSL2 SL2 PRE_N VDD rom_pre
XpSL3 SL3 PRE_N VDD rom_pre
XpRL0 RL0 PRE_N VREF VDD rom_rlpre
XpRL1 RL1 PRE_N VREF VDD rom_rlpre
XpRL2 RL2 PRE_N VREF VDD rom_rlpre
XpRL3 RL3 PRE_N VREF VDD rom_rlpre
.ends rom_precharge

.subckt rom_precharge BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SL0 SL1 SL2 SL3 RL0 RL1 RL2 RL3 PRE_N VREF VDD VSS
* SL: the all-on mux restores the bitlines too, so BL gets no device and SL+BL stays a twin of RL
XpSL0 SL0 PRE_N VDD rom_pre
XpSL1 SL1 PRE_N VDD rom_pre
XpSL2 SL2 PRE_N VDD rom_pre
XpSL3 SL3 PRE_N VDD rom_pre
* RL: sampled from VREF, with twins of SL's precharge and off mux devices
XpRL0 RL0 PRE_N VREF VDD rom_rlpre
XpRL1 RL1 PRE_N VREF VDD rom_rlpre
XpRL2 RL2 PRE_N VREF VDD rom_rlpre
XpRL3 RL3 PRE_N VREF VDD rom_rlpre
.ends rom_precharge

.subckt rom_precharge BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ SL0 SL1 SL2 SL3 PRE_N PRE VDD VSS
* a device on every bitline: the unselected mux devices stay off, so each line restores itself
XpBL0 BL0 PRE_N VDD rom_pre
XpBL1 BL1 PRE_N VDD rom_pre
XpBL2 BL2 PRE_N VDD rom_pre
XpBL3 BL3 PRE_N VDD rom_pre
XpBL4 BL4 PRE_N VDD rom_pre
XpBL5 BL5 PRE_N VDD rom_pre
XpBL6 BL6 PRE_N VDD rom_pre
XpBL7 BL7 PRE_N VDD rom_pre
XpBL8 BL8 PRE_N VDD rom_pre
XpBL9 BL9 PRE_N VDD rom_pre
XpBL10 BL10 PRE_N VDD rom_pre
XpBL11 BL11 PRE_N VDD rom_pre
XpBL12 BL12 PRE_N VDD rom_pre
XpBL13 BL13 PRE_N VDD rom_pre
XpBL14 BL14 PRE_N VDD rom_pre
XpBL15 BL15 PRE_N VDD rom_pre
* SL: a device on the SA side as well
* PRE_N falls before SAE, so the SA's reset pushes SL some 90 mV above VDD (ss_cold) with the
* precharge already on. Through the mux alone it was still 10 mV high when the next read began.
XpSL0 SL0 PRE_N VDD rom_pre
XpSL1 SL1 PRE_N VDD rom_pre
XpSL2 SL2 PRE_N VDD rom_pre
XpSL3 SL3 PRE_N VDD rom_pre
* kick cancel: PRE falls as PRE_N rises, and a dummy of half the width that turns off on SL and
* its bitline takes back their channel charge, so RL, which has the same, stays at VREF
XiPRE PRE_N VSS VSS VDD VDD PRE sky130_fd_sc_hd__inv_1
XcSL0 SL0 PRE VDD rom_cancel
XcSL1 SL1 PRE VDD rom_cancel
XcSL2 SL2 PRE VDD rom_cancel
XcSL3 SL3 PRE VDD rom_cancel
Cw_PRE PRE VSS 3.0f  $ wire estimate: 30 um of met1 at 0.1 fF/um, along the four SAs
.ends rom_precharge

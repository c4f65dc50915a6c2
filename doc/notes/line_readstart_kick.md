# RL twins of equal size left SL up to 31 mV above RL at the read start

Seen: with both lines at ~47 fF, SL precharged to VDD and RL to VREF, SL rose 69 mV and RL
53 mV when PRE_N and the three unselected MUX_N went high (tt, 16 mV apart). The gap was
31 mV at ff_hot and 10 mV at ss_cold. With both lines precharged to VREF it was still 4 mV at
tt and 16 mV at ff_hot.

Cause: the twins in rom_rlpre switch from VREF, so they carry about 15% less channel charge
than SL's devices, which switch from VDD. Also, each twin of an unselected mux device has a
stiff far side (VREF). The device that it copies has a floating bitline there, which sends
more of its channel charge back into SL.

Fix: the three mux twins are 1.6 um wide (the devices that they copy are 1.0 um). The precharge
twin stays 0.84 um. SL - RL at the read start is -1.4 mV at tt, with about +10 mV left at
ff_hot. RL's capacitor is 3.59 um square, against SL's 3.66 um, to absorb the twins' wider
junctions. C(RL)/C(SL+BL) is 0.9998 at tt.

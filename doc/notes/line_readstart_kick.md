# RL twins of equal size left SL up to 31 mV above RL at the read start

Seen: with both lines at ~47 fF, SL precharged to VDD and RL to VREF, SL rose 69 mV and RL
53 mV when PRE_N and the three unselected MUX_N went high (tt, 16 mV apart). The gap was
31 mV at ff_hot and 10 mV at ss_cold. With both lines precharged to VREF it was still 4 mV at
tt and 16 mV at ff_hot.

Cause: the twins in rom_rlpre switch from VREF, so they carry about 15% less channel charge
than SL's devices, which switch from VDD. Also, each twin of an unselected mux device has a
stiff far side (VREF). The device that it copies has a floating bitline there, which sends
more of its channel charge back into SL.

Fix, while the unselected bitlines had no capacitor of their own: the three mux twins were
1.6 um wide. This was undone when each bitline got its capacitor (line_rl_twin_junction.md).
The exact 1.0 um twins now leave RL 3.5 to 5.5 mV above SL at the read start with equal
precharge levels, and within 2.2 mV of SL with SL precharged to VDD and RL to VREF, as in the
macro. SL's devices carry more channel charge when they switch from VDD, and that covers the
equal-level difference. Narrower twins (0.8 um) cut the equal-level difference to 1 mV, but
they take junction off RL's SA side and moved the mean offset by 4 mV, and SL would then sit
about 3 mV above RL in the macro at tt.

# The dropped bitline capacitor no longer trips the model's slope row

Seen: in the sign-off run at commit e0aeb02 the planted fault bitline_capacitor_dropped_model
(the array generator skips BL0's capacitor) left row model_line_slope met: 1.116 mV/ps at ff_hot
against 1.2, where it had given 1.52 mV/ps on the drawn core. The same patch is still caught by
ladder_bl_lowest (-189 mV at sf).

Cause: the line without its capacitor is heavier than it was. The mux device is 2.75 um wide
(1.0 before), and the line now carries a precharge device on its bitline and on SL and a
kick-cancel dummy, so c_line falls from 58.6 to 35.5 fF when the capacitor goes, not to 26 fF.
The model's figures still move with the fault, but not past the budget.

Fix: none to the design, which is not weakened for a fault. The entry stays and is listed in
signoff/pending as missed. A second circuit fault that moves a model figure was added: the START
gate placed at the kit's smallest drive (tests/faults/start_gate_undersized.patch), which puts
clock pin to START at 213.9 ps at tt against the 200 ps row (model bench, extracted).

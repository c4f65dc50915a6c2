# SL lagged its bitline through a 1.0 um mux device at 1.62 V, -40 C

Once the MUX_N lines stopped switching every read, the ladder bench gained a row that holds SL's
swing at SAE to at least 0.95 of its bitline's, codes 1 to 4, each line measured from its own
level as the wordline rises. With the 1.0/0.15 mux device the ladder bench at ss_cold (rom_sa
and rom_timing extracted) gave 0.90 to 0.93.

SL carries the SA's input, about 20 fF on the SA side of the mux device, and at 1.62 V, -40 C
the device has little overdrive once SL is some 300 mV down, because its well sits at VDD. In a
scratch run at ss_cold SL lagged the bitline by 60 mV while the wordline was up, and SAE came
only 150 ps after the wordline was off, too soon for SL to catch up.

A wider device lowers the lag, and since MUX_N now switches only when the column changes, its
gate costs energy only then. In the ladder bench 1.5 um gave 0.946 at code 4 at ss_cold and
1.8 um gave 0.914 at code 4 at sf, where the slow cells and cold pull-ups give the largest swing
(420 mV). The device is now 2.5/0.15: the smallest ratio over the five corners is 0.958 (sf,
code 4), and the column select and mux take 0.045 pJ a read in the energy split at tt against a
budget of 0.05, with the column changing every read.

The decode blocks then sharpened the wordline's fall, and at sf the bitline's last 20 mV came
too late for SL: the ladder bench (rom_sa and rom_timing extracted) gave 0.948 at code 4. The
device is now 2.75/0.15, which gives 0.959 at sf, code 4, with the column select and mux at
0.049 pJ in the energy split at tt. A 3.0 um device gave 0.968 and 0.051 pJ, over the budget.

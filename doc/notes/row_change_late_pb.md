# The first word of each row misread at the slow cold corners

The macro bench at ss_cold and sf, with PB gated by the reference latch in the predecoder, gave
36 bit errors at each corner. Every failing read was the first word of a row (words 4, 8, 12 and
on): its stored-0 swing at SAE was 42 to 100 mV against about 255 mV for the other words, and
the search had passed because the reference row never changes row. At tt the same words came
out about 130 mV below the others. The energy split bench, which alternates a reference word
and a data word on another row, read a data word wrong for the same reason.

The cause was the PB line of the new row. Its path from the address flops went through an
inverter, the NAND with the reference latch, an inverter, the PB NAND and the PB gate, whose
pfet stack of 1.0 um drove four row gates. At 1.62 V and -40 C the line was still rising when
WDC fell, so the data wordline started late and the window was short for that read only.

The reference gating moved into the PA decode (a NAND3 with REFL_N), so PB is two gates from the
flops, and the PB gate's pfets are 3.0 um. The macro bench then read all 64 words at every corner
with 236 to 371 mV of swing, and the first words of the rows no longer stand out.

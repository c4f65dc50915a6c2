# Model swing high by half at the short codes

Seen: with the replica fixed, the model put 224 mV of stored-0 swing on a line at code 2 at tt,
where the macro's read at code 2 (`benches/model_read.sp`) left SL0 148 mV down at SAE and
misread five of six words. The model landed one code below the macro's search.

Cause: the model took the cell at full current over the whole data window, from the wordline's
50 % rise to its 50 % fall. The data wordline takes about 200 ps from 10 % to 90 %, and a long
cell conducts little below two thirds of its gate swing: at mid window BL2 was still within 30 mV
of its precharge level, then fell at 0.64 mV/ps, the model's slope (0.68 mV/ps).

Fix: a probe cell on the path bench's data wordline, its bitline held at mid swing. The charge
it passes in a read over its current with the wordline up is the cell's full-on time; the
window less that is t_wl_edge (136 ps at tt), and the model's swing is
i_cell (t_window - t_wl_edge) / c_line. The model's swing at code 3, tt, is 234 mV against
240 mV in the ladder bench.

# The model landed one code off the macro

Seen: the model bench (rom_sa and rom_timing extracted) landed the model's search on codes 4, 4
and 5 at tt, ss_cold and fs against the macro's 3, 3 and 4, and at tt the model put 131 mV of
stored-0 swing on a line at code 2 where the ladder bench had 150 mV.

Causes, in the order they were found:

- The replica current came from RBL held at four levels with the lines on for 1 ns, which takes
  the stacked cells' settled current. In a read the stack conducts only part of that, so the
  model's replica windows were 28 to 160 ps short of the ladder bench's data windows at tt.
- The model's wordline edge loss came from a probe cell whose bitline a source held at mid
  swing. Against the ladder bench the model's swing at SAE was 10 to 50 mV low at the landing
  codes (tt and fs), and the threshold it used, VDD less VREF, left out what RL and SL see as the
  SA fires: the ladder bench's VDD less RL at SAE was 185 to 205 mV at tt against 180.
- The macro bench's search and steady reference reads disagreed on their own. With the 7.5 uA
  divider, a scratch copy of the macro bench that tabled the search's reads showed code 2 passing
  at tt with 2 to 13 mV of signal, while eight reads in a row at code 2 from a settled supply all
  failed: the first code of a marginal pair depends on the reads before it. At ss_cold the ladder
  bench puts code 2's swing within 2 mV of VDD less RL (167 against 165 mV).

Fix: the replica bench (`benches/model_replica.sp`) lets RBL fall freely at every code and takes
the window from code 3's first line at 90 % to the trip; the model's parameter file shifts every
window by the path bench's own code 3 window, whose DONE, PRE_N and SAE carry the macro's loads.
The path bench (`benches/model_path.sp`) now reads word 2 on the macro's own column, lines, dummy
lines, divider and SAs, and t_wl_edge is the data window less the time in which i_cell would
give that read's stored-0 signal (RL less SL at SAE) plus VDD less VREF on c_line. The model
bench then reads the macro's reference words eight times at the model's first pass and at the
code below (`benches/model_landing.sp`); row model_landing holds the difference to 0.

After the fix the model's data windows lie within 10 ps of the ladder bench's at codes 1 to 5
and every corner, the model lands where the macro's reference reads first pass at all five
corners, and the model's access is within 0.01 to 1.3 % of the macro's (model bench, extracted).
At ss_cold the macro bench's own search lands on code 3, one below the model bench's reference
reads, because code 2 sits on the threshold there.

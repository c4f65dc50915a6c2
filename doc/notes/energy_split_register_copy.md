# Energy split with a stale copy of the macro's registers

Seen: the energy split on the extracted blocks (`make energy-split-extracted`, tt) summed its
branches to 5.39 pJ a read while the single-supply rom_macro beside it took 5.48 pJ.

Cause: `benches/energy_split.sp` wired the macro's registers, enable toggle and latches as its own
copy of those lines of `spice/rom_macro.spice`. When START was moved to a dfxtp_4 and an xor2_4
for the drawn blocks' wire, the copy kept the dfxtp_1 and xor2_1, so its START path was not the
macro's. `benches/model_path.sp` had a third copy of the same lines.

Fix: the registers are one block, `spice/rom_regs.spice`, used by rom_macro, the energy split
and the model's path bench. The branches now add up to the single-supply macro, 5.473 pJ a read
for both, and the ladder bench at tt gives the same figures as before.

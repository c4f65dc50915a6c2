# VREF settled too slowly at power-up once the divider drew 1.5 uA

At 1.5 uA the divider leaves VREF about 111 kOhm of source resistance, five times the 22 kOhm of
the 7.5 uA divider. The four RL lines and their SA inputs hang on VREF in precharge, and they
take their charge from it.

With the 1.5 uA divider and the decap still split nine units to VDD and one to VSS, the ladder
bench at tt (scratch run of the deck with VREF saved, rom_sa and rom_timing extracted) had VREF
146 mV below 0.9 VDD at the first measured read, 125 ns after the supply ramp, and still 89 mV
below at the last. On the 7.5 uA divider of commit 19755f9 the same run had VREF 4.3 mV low at
the first measured read, settling with about 26 ns to +0.5 mV by the last, so the error seen there
was the settling after power-up and not charge pumped into VREF by the lines.

The lines take the charge of about 16 decap units at power-up (15.7 at ss_cold to 16.7 at
ff_hot, in a scratch bench that forced VREF to 0.9 VDD on a 60 ns ramp). With 16 units to VDD and
units of res_high_po 0.69 um wide and 260 um long, the VREF bench still had VREF 3.2 % low at
80 ns and 0.74 % low at 400 ns (tt, schematic divider and lines, extracted rom_sa). Each unit's
substrate capacitance sits at its ends, and the string's nodes below VREF charge through it from
VREF: the same forced-ramp bench put the string at 5.6 units.

A unit 0.35 um wide and 122.5 um long has the same resistance on a quarter of the poly, and its
string takes 1.3 units. Its mismatch, 0.31 % a unit, leaves VREF a sigma of about 0.5 mV. With
these units and all 18 decap units to VDD, the VREF bench gives 0.03 to 0.05 % at 400 ns over the
five corners (row vref_power_up), -0.13 to -0.24 % at 80 ns, and the ladder bench gives 0.06 to
0.24 % at the sampling instant of the measured reads (row ladder_vref, worst at sf). Every corner
approaches from below, so the settling only raises VDD less RL while it lasts.

# The drawn timing block loads its matched paths with more wire than the schematic

The ladder bench at tt with the extracted rom_timing (capacitance only, 510 fF of wiring) in
place of its schematic (no wire estimates) gave, over codes 0 to 7:

| figure | schematic | extracted |
|---|---|---|
| start skew, data wordline behind the replica line, ps | 192-202 | 41-80 |
| trip to data wordline fall, ps | 187-237 | 257-311 |
| residual, codes 2-5 | 0.006-0.033 | 0.20-0.41 |
| SAE after the wordline is off, ps | 41-55 | 130-203 |
| swing step k, codes 2-5 | 1.47-1.63 | 1.12-1.35 |

The first layout placed four rows of gates under a replica column 63 um tall and joined every
pin to a metal3 track with a 0.3 um metal2 stub. The nets of the matched paths carried 8 to 29 fF
of wire where the schematic had estimated 0.5 to 4 fF: DONE 29, RBL 27, RWE0 and RWE1 22,
STARTB 22, the replica lines 11 to 15, GB0-GB6 11 to 12, DC 14, CRG 14, CL1 10, CN 8. The
replica lines rose 120 to 150 ps later next to the copy of the wordline path, and DONE and the
replica enables slowed the path from the trip to the wordline's fall, so the data window
outgrew the replica window and the ladder compressed.

## Fix

Floorplan (layout/rom_timing.tcl): the detector row lies at the column's foot, under the RBL
end; each line's driver row (nand, driver, three dummy loads) stands west of the column at its
own segment, so RLk is a 6 um track onto its strap; RWE0 and RWE1 are metal4 lines straight up
the driver rows from the nor gates below them; RBL, the wordline copy and STARTB to the copy
chain row (east of the column) go up on metal4 too. Neighbouring columns that share a drain or
a gate are joined in metal1, VDD and VSS gates tie to their own rail, so fewer nets need a
track. Wiring fell to 376 fF: DONE 18, RBL 19, RWE0 14, RWE1 16, STARTB 16, the replica lines
5 to 6, GB 5.7, DC 7, CRG 5, CL1 3, CN 3, WLC 12.
The area is 4099 um2 (3842 before): the detector row grew with the larger gates below, and
the corner east of the column, above the copy chain row, is empty.

Sizes (xschem/rom_timing.sch), each against its extracted load, found on the extracted netlist
of the ladder run with a breakdown of each stage (STARTB to RWE, RWE to GBk, GBk to RLk, the
copy chain, DONE to the wordline's fall):

- RWE nor pfets 2 to 4 um: STARTB to RWE took 200 ps against 113 on the schematic, the largest
  part of the late replica lines.
- STARTB inverter 4/2 (was 2/1): STARTB now drives the larger nor gates and 16 fF.
- CL1, the copy's stand-in for DONE's fan-out, 2/1.5 um (was 3/3): DC carries 7 fF of wire
  against DONE's 18, so the copy stays a quarter of the detector's load.
- SNR 1.5 um, SRG pfet 6 um and nfets 2.5 um, WLC driver 4/2, latch nand 1.5 um: the wordline
  copy and DONE_N came 66 and 61 ps late, which held SAE 120 to 165 ps after the wordline.
- RBL capacitor 1.2 um square (was 2.4): RBL carries 19 fF of its own wire.

| try | change | wiring fF | k, codes 2-5 | window ps | trip to fall ps | residual | SAE ps | skew ps |
|---|---|---|---|---|---|---|---|---|
| 0 | first drawing | 510 | 1.12-1.35 | 455 | 263-292 | 0.20-0.41 | 130-203 | 41-80 |
| 1 | redrawn, schematic sizes | 357 | 1.20-1.42 | 406 | 242-269 | 0.11-0.25 | 118-164 | 138-144 |
| 2 | nor 4, STARTB, CL1, SAE path, latch | 380 | 1.28-1.63 | 432 | 233-258 | 0.010-0.035 | 46-75 | 224-229 |
| 3 | RBL capacitor 1.2, copy chain row east of the column | 376 | 1.37-1.54 | 389 | 230-252 | 0.006-0.030 | 48-74 | 225-228 |
| 4 | CN nfets 0.82, CRG pfet 5 | 376 | 1.42-1.61 | 389 | 229-254 | 0.031-0.052 | 80-91 | 213-217 |

Each change was first tried on the extracted netlist of the try before: nor pfets 4 um
(residual 0.018-0.029), 6 um (skew 274, residual below zero), nand nfets 2.5 and driver pfets 3
(residual below zero), the capacitor at 1.7 and 1.2 um (k 1.33-1.58, 1.37-1.58) and
without it (k 1.43-1.61, residual down to -0.001).

The final setting, schematic as it was (no wire) against the extracted block, at each corner:

| figure | tt sch | tt ext | ss_cold sch | ss_cold ext | ff_hot sch | ff_hot ext | sf sch | sf ext |
|---|---|---|---|---|---|---|---|---|
| k, codes 2-5 | 1.470-1.627 | 1.374-1.537 | 1.254-1.889 | 1.163-1.720 | 1.482-1.731 | 1.406-1.577 | 1.222-1.772 | 1.159-1.690 |
| replica window min, ps | 315 | 389 | 420 | 490 | 270 | 352 | 332 | 393 |
| trip to fall max, ps | 220 | 252 | 342 | 415 | 163 | 180 | 298 | 366 |
| residual | 0.006..0.033 | 0.006..0.030 | 0.010..0.051 | 0.041..0.070 | -0.005..0.022 | -0.018..0.004 | 0.039..0.061 | 0.061..0.092 |
| SAE after wordline off, ps | 41-55 | 48-74 | 132-154 | 90-119 | 43-57 | 23-43 | 116-128 | 80-99 |
| start skew, codes 0-7, ps | 192-202 | 225-228 | 284-295 | 333-343 | 147-156 | 172-180 | 243-259 | 296-305 |
| lowest BL, mV | 615 | 373 | 385 | 215 | 752 | 463 | 271 | 98 |
| lowest RBL, mV | 260 | 251 | 86 | 106 | 446 | 453 | 17 | 86 |


## Start skew at the fast corners

With try 3 the residual was -0.018..0.004 at ff_hot and -0.017..0.016 at fs: the data wordline
started 7 to 9 ps too late there. The copy chain's PB gate and row gate stages each carry more
drawn wire than the quarter of the path they copy: CN 3.1 fF against a quarter of the PB line's
2 fF, CRG 5.4 fF over the gates of one full driver, where the row gate's output has none. CN's
nfets (0.75 to 0.82) and CRG's pull-up (4 to 5 um) are now sized for that wire, so the copy's
edges are nearer the path they copy. Each try scaled the devices in the extracted netlist of
try 3 (residual, codes 2-5):

| try | change | ff_hot | fs | sf |
|---|---|---|---|---|
| a | CN nfet 1.0 | 0.018..0.029 | | |
| c | CN nfet 1.0, CRG pfet 5 | 0.026..0.041 | | |
| d | CN nfet 0.9, CRG pfet 5 | 0.020..0.027 | 0.019..0.033 | |
| e | CRG pfet 6 | 0.007..0.018 | -0.004..0.022 | 0.075..0.122 |
| f | CN nfet 0.825, CRG pfet 5 | 0.011..0.020 | 0.005..0.023 | 0.072..0.119 |
| x | CN nfet 0.8, CRG pfet 5, RWE pfets 3.5 | 0.023..0.041 | 0.028..0.041 | 0.097..0.172 |

Every lever in the copy chain moves sf by 1.4 to 1.8 times what it moves ff_hot (14 to 18 ps
against 10), so the band moves up without narrowing. Weaker RWE pfets were meant to slow the
replica lines at slow-pfet corners only, but the nor follows STARTB's slow fall at sf and the
start skew there fell by 42 ps. Try f, drawn with both CN nfets at 0.82 and extracted (376 fF
of wiring, area 4099 um2 as before), at each corner:

| figure | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| k, codes 2-5 | 1.418-1.610 | 1.170-1.750 | 1.497-1.647 | 1.181-1.638 | 1.519-1.663 |
| slope, mV/ps | 0.534 | 0.374 | 0.671 | 0.488 | 0.490 |
| replica window min, ps | 389 | 490 | 353 | 393 | 423 |
| trip to fall max, ps | 254 | 415 | 182 | 367 | 215 |
| residual | 0.031..0.052 | 0.070..0.105 | 0.010..0.018 | 0.073..0.116 | 0.004..0.022 |
| SAE after wordline off, ps | 80-102 | 143-170 | 48-70 | 132-154 | 54-77 |
| start skew, codes 0-7, ps | 213-217 | 311-323 | 164-170 | 283-292 | 190-194 |
| lowest BL, mV | 363 | 209 | 452 | 93 | 641 |
| lowest RBL, mV | 250 | 106 | 450 | 87 | 477 |

## Left open

- Trip to fall is 229-254 ps at tt (220 on the schematic, limit 200). It is the copy's delay
  (71 ps, STARTB to DC, which the trip subtracts from DONE) and DONE to the wordline's fall
  (160-186 ps through the macro's PB gate, row gate and driver, 152-173 on the schematic). A
  faithful copy grows with DONE's wire; what is left is in the macro's path.
- The lowest step is k(5) = swing(6)/swing(5): the window is 24 % longer than the schematic's
  (389 against 315 ps at code 2) because RBL's wire, 19 fF, outweighs the capacitor it
  replaced; code 6 swings 870 mV, where the stored-0 line no longer falls linearly. RBL's wire
  is the 63 um column (about 7 fF, as a data bitline of that length), the detector's own
  devices (about 4 fF to DONE, nd1 and DONE_N), the gate straps beside the column and the
  detector row's track.
- SAE after the wordline is off: 80-102 ps at tt (78-106 with the sizes of try 3 on the same
  extraction), 143-170 ps at ss_cold, 132-154 ps at sf.
- The residual's spread over corners is 0.11 (fs code 2 to sf code 3) against the 0.12 band;
  sf keeps 0.004 and fs 0.004 of margin.

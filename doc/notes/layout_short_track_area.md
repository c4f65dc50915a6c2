# Replica enable tracks under the metal3 area rule

Magic and KLayout both reported metal3 area under 0.24 um2 (met3.6, m3.6) at four driver rows.
RWE0's gate pin in rows L0 to L3 sits on the x of its metal4 lift, so the track had no length:
a via2 pad and a via3 pad, 0.34 um tall and 0.4 um wide, about 0.14 um2.

A track shorter than 0.4 um between its end pins is now drawn 0.4 um long about its centre
(0.74 by 0.34 um, 0.25 um2), after its ends are set and before the spacing check.

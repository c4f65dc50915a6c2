# Wide RL twins gave 11 mV of mean offset once the bitlines carried the capacitor

With the line capacitor moved from SL to each bitline, sa_offset at tt gave a mean of +11.4 mV
over 30 samples, and +11.4 mV with no mismatch. C(RL) was 3.8% above C(SL + BL), and at equal
precharge levels RL rose 15 mV more than SL at the read start.

The SA's input pair kicks both lines down by about 0.4 V at SAE. That charge now comes first
from the small part of each line on the SA side of the mux device (about 12 fF), and the bitline
capacitor refills it only through the mux device. The three mux twins in rom_rlpre were 1.6 um
wide against the 1.0 um devices that they copy, which put about 0.6 fF of extra junction on RL's
SA side. RL then fell less than SL at SAE. In the scratch bench, 0.6 fF less on that side moved
the mean by 4 mV, and 0.4 fF more behind the mux moved it by only 0.3 mV. The wide twins had been
chosen when the unselected bitlines had no capacitor of their own. A bitline of 35 fF is now
almost as stiff as VREF, so they also overcorrected the read-start kick.

The twins are now exact (1.0/0.15), and RL's capacitor is 3.55 um square, the same as a
bitline's. The mean with no mismatch is now -0.2 to -0.7 mV at the five corners, and
C(RL)/C(SL + BL) is 0.9994 to 1.0012.

# Detector read the swing low in the whole circuit

With the offset set on the detector bench (0.0637 V, a sine of known amplitude through 100 ohm), the fourth bench at tt settled 3.4 % above the 0.66 V trip amplitude at 84 GHz and railed at code 31 at 108 GHz, with 1.416 V differential peak and 63.5 mW of supply power.

The detector follows the peak of each end above VDD, and in the core that peak is short of the end's fundamental amplitude. The ends sit 12 to 26 mV below VDD from the tail current in the inductor's series resistance, and the second harmonic of the common mode is larger in band 1. Static runs of the fourth bench's settings at tt (schematic, codes 13, 10 and 31) gave fundamental over peak of 1.046 at 84 GHz, 1.072 at 96 GHz and 1.088 at 108 GHz, while the follower and the replica agreed within 5 mV.

The fix keeps the detector and moves the one fixed offset, chosen at tt in the whole circuit, to 0.098 V, so that the trip peak of about 0.62 V centres those three ratios on the 0.66 V trip amplitude. The spread between the bands, about 4 %, stays in the swing error budget.

The offset was refitted on the drawn core after band 0 moved to fine codes, from the fourth bench at tt, ss_cold and ff_hot, and is now 0.090 V (note on band 0 on fine codes).

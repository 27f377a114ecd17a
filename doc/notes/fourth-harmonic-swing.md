# Fourth harmonic too low at the swing target

At the swing target of 0.90 V differential peak the core delivers far less than -28 dBm of fourth harmonic. core_osc at tt (schematic, bench current tails) gives -44.9 dBm at 19.2 GHz (band 0, bank 7, vtune 0.15 V, 5.47 mA, 0.91 V), -44.7 dBm at 23.1 GHz (band 1, bank 7, vtune 0.6 V, 9.56 mA, 0.90 V) and -47.6 dBm at 28.9 GHz (band 1, bank 0, vtune 1.05 V, 5.58 mA, 0.91 V).

The self-biased combining node settles at about 1.0 V, where each channel conducts only near the peaks. That is the null of design-review finding DR1. The coupling_cell bench shows the same null at -41 to -44 dBm for every width at 0.45 V per side.

The fourth harmonic climbs steeply with swing. The next table is from core_osc at tt with fixed tail currents.

| Point | Tail (mA) | Swing (V) | p4 (dBm) | Vbc max (V) | Vce max (V) |
|---|---|---|---|---|---|
| band 0, bank 7, vtune 0.15 V | 8 | 1.21 | -26.3 | 0.62 | 1.13 |
| band 0, bank 7, vtune 0.15 V | 10 | 1.36 | -20.5 | 0.66 | 1.21 |
| band 0, bank 7, vtune 0.15 V | 12 | 1.49 | -17.0 | 0.67 | 1.27 |
| band 1, bank 0, vtune 1.05 V | 8 | 1.11 | -31.8 | 0.57 | 1.16 |
| band 1, bank 0, vtune 1.05 V | 10 | 1.22 | -26.0 | 0.62 | 1.24 |
| band 1, bank 0, vtune 1.05 V | 12 | 1.31 | -22.4 | 0.63 | 1.31 |

A swing target of 1.3 V differential peak meets -28 dBm with a few dB of margin, and the target was raised to it. The base-collector forward bias then reaches 0.63 to 0.67 V with the base divider at 0.35 and the collector taps at 0.70, so both were lowered (note on collector taps and base divider for 1.3 V).

# Collector taps and base divider for 1.3 V

At the raised swing target of 1.3 V differential peak on the I ends, the first-cut core (collector taps at 0.70 of the end voltage in band 0, base divider near 0.35) forward-biased the base-collector junctions by 0.62 to 0.67 V. The forward bias is roughly the sum of the tap ratio and the divider times the swing per side, so both were lowered. The outer segment of hq_inductor grew from 68.5 to 85 pH and the middle one shrank from 106.5 to 90 pH, which leaves both band inductances unchanged and puts the collector taps at 0.63 (band 0) and 0.51 (band 1). Cc went from 4.45 to 3.3 um square, a divider near 0.23. The inner segment was then cut from 53.5 to 45 pH (440 pH between the ends in band 0, tap at 0.61), so that band 0 reaches 24 GHz at every corner, as described in the note on band 1 tail current.

A divider near 0.20 (Cc of 3.0 um, taps at 0.67) failed. The coupling network then pulled the cores away from quadrature (12.8 degrees in band 0, an unlocked state in band 1 at 21 mA), and at 2.8 um the core did not oscillate at all (core_osc, tt). With the 8 um base returns the base current drop left the emitters at 0.06 V in band 1 at ss_cold, below the 0.10 V that the tail DAC needs, so the returns were shortened to 3 um, which costs about 0.03 V of forward bias.

The next table is from core_osc with the 53.5 pH inner segment (schematic, bench current tails, kick 1, 10 ns runs with the last 2 ns analysed). The tail current is the one that gives 1.3 V. The ss_cold band edges ran at the currents found for the 8 um returns.

| Corner | Band, bank, vtune (V) | f (GHz) | Tail (mA) | Swing (V) | p4 (dBm) | Vce max (V) | Vbc max (V) | Emitter min (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0, 7, 0.15 | 19.49 | 11.5 | 1.30 | -21.5 | 1.26 | 0.51 | 0.29 |
| tt | 0, 4, 0.53 | 20.98 | 10.5 | 1.30 | -21.7 | 1.26 | 0.53 | 0.31 |
| tt | 0, 0, 0.95 | 23.91 | 9.4 | 1.32 | -20.5 | 1.28 | 0.57 | 0.31 |
| tt | 1, 6, 0.61 | 24.04 | 22.0 | 1.20 | -25.5 | 1.25 | 0.37 | 0.24 |
| tt | 1, 1, 0.66 | 26.97 | 17.0 | 1.30 | -23.3 | 1.22 | 0.43 | 0.27 |
| tt | 1, 0, 1.05 | 29.02 | 14.3 | 1.30 | -22.4 | 1.20 | 0.45 | 0.28 |
| ss_cold | 0, 7, 0.15 | 19.13 | 11.3 | 1.30 | -23.9 | 1.29 | 0.51 | 0.12 |
| ss_cold | 0, 4, 0.53 | 20.90 | 9.9 | 1.30 | -23.4 | 1.31 | 0.55 | 0.14 |
| ss_cold | 1, 6, 0.61 | 23.79 | 21.4 | 1.33 | -32.4 | 1.35 | 0.42 | 0.05 |
| ss_cold | 1, 1, 0.66 | 27.05 | 15.7 | 1.30 | -25.1 | 1.27 | 0.44 | 0.10 |
| ss_cold | 1, 0, 0.93 | 28.71 | 13.0 | 1.30 | -24.2 | 1.25 | 0.46 | 0.10 |
| ff_hot | 0, 7, 0.15 | 19.88 | 13.2 | 1.30 | -20.3 | 1.23 | 0.50 | 0.47 |
| ff_hot | 0, 4, 0.53 | 21.03 | 12.3 | 1.30 | -20.6 | 1.24 | 0.52 | 0.48 |
| ff_hot | 1, 6, 0.61 | 24.15 | 23.3 | 1.10 | -28.6 | 1.16 | 0.34 | 0.43 |
| ff_hot | 1, 1, 0.66 | 26.68 | 22.7 | 1.26 | -23.4 | 1.20 | 0.39 | 0.43 |
| ff_hot | 1, 0, 1.17 | 29.11 | 19.8 | 1.29 | -21.6 | 1.18 | 0.41 | 0.44 |

With the final 45 pH inner segment, band 0 moves up by about 2.5 %, and band 1 is unchanged. The next table gives the band 0 points of the final cells (core_osc, same runs).

| Corner | Band, bank, vtune (V) | f (GHz) | Tail (mA) | Swing (V) | p4 (dBm) | Vce max (V) | Vbc max (V) | Emitter min (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0, 7, 0.15 | 19.95 | 12.1 | 1.30 | -21.3 | 1.23 | 0.50 | 0.29 |
| tt | 0, 0, 0.73 | 24.01 | 9.3 | 1.30 | -21.9 | 1.25 | 0.55 | 0.32 |
| ss_cold | 0, 7, 0.15 | 19.58 | 11.9 | 1.30 | -23.3 | 1.28 | 0.51 | 0.12 |
| ss_cold | 0, 0, 0.73 | 24.20 | 8.1 | 1.30 | -22.9 | 1.29 | 0.57 | 0.15 |
| ff_hot | 0, 0, 0.73 | 23.70 | 11.6 | 1.30 | -21.6 | 1.22 | 0.52 | 0.49 |

The band 0 edges with the final cells (12 mA, 5 ns runs) are 20.40 GHz at ff_hot (bank 7, vtune 0.15 V) and 24.51 GHz at ss_cold (bank 0, vtune 0.93 V), and the overlap with band 1 is 2.1 GHz at ss_cold and 1.4 GHz at ff_hot.

Every point of the first table is locked in quadrature within 0.3 degrees except band 1, bank 6 at ss_cold (-64 degrees). The rows in band 1 near 24 GHz, and band 1 bank 1 at ff_hot, did not settle on 1.3 V within the four secant steps of the current search. Away from them the worst figures are a forward bias of 0.55 V (ss_cold, 21 GHz), Vce of 1.31 V against 1.5 V, an emitter at 0.10 V (ss_cold, band 1) and p4 of -25.1 dBm against -28 dBm. The band 0 low edge stays below 21.0 GHz and the band 1 high edge above 27.0 GHz at every corner.

Start-up margin is wide where the currents above are met. With the 8 um returns the core oscillated from the kick at 5 mA (tt, band 0, bank 7, and ss_cold, band 1, bank 0), and with the final cells it reaches 0.81 V at 6 mA at ss_cold in band 1, bank 0. Band 1, bank 6 does not start at 6 mA at ss_cold, which is still far below the full-scale code that the calibration starts from. Band 1 near 24 GHz is the weak point, covered in the note on band 1 tail current.

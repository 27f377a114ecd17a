# Band 0 calibrated on coarse codes

The tail DAC's full scale was sized for band 1 at ss_cold (19 mA, note on the tail full scale at the cold corner), while band 0 reaches the swing target with about half that current. Band 0 therefore calibrated on codes 6 to 12, where one code moves the swing by 5 to 7 % and p4 by 1.6 to 3 dB. The search keeps the largest code whose detector output stays below the trip, so a coarse step leaves the swing up to one step under the target. At 96 GHz the fourth bench (CI run on baf3903, drawn core) calibrated code 6 at tt (1.151 V, -26.89 dBm) and code 7 at ss_cold (1.166 V, -27.80 dBm), and at 1.32 V with ss_cold's models the 84 GHz point calibrated code 7 at 1.111 V and gave -34.45 dBm, which no row judged.

## Fix

The full scale now follows the band. In band 0 a second diode, a copy of the DAC's bias diode, shares the 1.5 mA bias leg through a switch in its drain, so vbn falls and every code gives about half of its band 1 current (cells/hq_bias.spice). The switched device's gate stays on vbn, so a band change moves no gate charge. Band 1 keeps its full scale and its headroom; its codes and figures did not move (108 GHz at tt: code 15, -21.52 dBm before and after).

The first runs with the band-following full scale used the old detector offset of 0.098 V. The fourth bench on the working tree (schematic blocks with the extracted core, `signoff sim signoff/hasquad.toml fourth`) gave the codes and swings below. The swing one code up was read in the same run after a code step, which at ss_cold left ngspice short of convergence and stopped the tank (the 96 GHz row), so the bench now reads each neighbouring code in a run of its own from the kicks.

| Corner, point | Code | Swing, V | Swing one code up, V | p4, dBm |
|---|---|---|---|---|
| tt, 84 GHz | 20 | 1.293 | not read | -22.43 |
| tt, 96 GHz | 14 | 1.274 | not read | -22.19 |
| tt, 108 GHz | 15 | 1.267 | not read | -21.52 |
| ss_cold, 84 GHz | 25 | 1.310 | 1.322 | -22.68 |
| ss_cold, 96 GHz | 15 | 1.257 | failed run | -24.07 |
| ss_cold, 108 GHz | 21 | 1.306 | 1.321 | -21.57 |
| ss_cold at 1.32 V, 84 GHz | 17 | 1.284 | 1.323 | -24.88 |
| ss_cold at 1.32 V, 108 GHz | 13 | 1.306 | 1.353 | -22.89 |
| ff_hot, 84 GHz | 15 | 1.245 | 1.161 | -23.83 |
| ff_hot, 96 GHz | 13 | 1.268 | 1.310 | -21.62 |
| ff_hot, 108 GHz | 14 | 1.277 | 1.311 | -19.90 |

Band 0 at 96 GHz now lands on codes 13 to 15, and a code moves the swing by 2.5 to 3.5 %. Every p4 point, the 1.32 V points included, has at least 3.9 dB of margin, more than a code is worth. The whole circuit in band 0 at tt calibrated code 14 with 1.261 V and -22.73 dBm.

## Detector offset

The trip lies between the swing at the calibrated code and the swing one code up. Taking the midpoint as the trip, the five usable points above give 1.289 to 1.329 V, 1.307 V on average, against the trip of 1.321 V that target.inc sets half a 3.2 % step above the 1.30 V target (the ff_hot 84 GHz neighbour read lower than its own code and was left out). The end's fundamental is about 1.07 times its peak above VDD, so the offset fell by 0.0140 x 0.660 / 1.07, about 8 mV, from 0.098 to 0.090 V. One offset serves all three corners and both bands.

With the offset at 0.090 V the fourth bench on the working tree gave the codes below at tt, each neighbouring code now read in a run of its own from the kicks. The trip lies between 1.295 and 1.324 V at the five points, and every calibrated swing is within 2.0 % of the target.

| Point at tt | Code | Swing, V | One code down, V | One code up, V | p4, dBm |
|---|---|---|---|---|---|
| 84 GHz | 20 | 1.293 | 1.257 | 1.326 | -22.43 |
| 96 GHz | 14 | 1.274 | 1.229 | 1.316 | -22.19 |
| 108 GHz | 16 | 1.307 | 1.268 | 1.341 | -20.11 |
| 84 GHz at 1.32 V | 17 | 1.289 | 1.246 | 1.329 | -23.05 |
| 108 GHz at 1.32 V | 13 | 1.290 | 1.239 | 1.335 | -21.22 |

At ss_cold the 96 GHz point kept code 15 (1.257 V, one code up 1.297 V, -24.07 dBm) and at ff_hot the 84 GHz point moved from code 15 to 16 (1.288 V, one code up 1.328 V, -22.47 dBm). The figures at every point and corner are in the README's results table, from the CI run.

The search runs of the fourth bench print ngspice's "Too many iterations without convergence" at the first resume after the first stop. A rerun of the tt 96 GHz search deck on its own, as built and with every stop moved 10 ps earlier, printed it at the same place in both, and each record continued from the stop time without a gap to the next stop, so every code change still fell on its scheduled edge. It is a first Newton failure that ngspice recovers from by cutting the step, not an aborted run.

The whole circuit on the same tree (`signoff sim signoff/hasquad.toml whole`, offset 0.090 V) calibrated band 0 on code 17 at ss_cold (1.301 V, -22.57 dBm) and code 14 at ff_hot (1.308 V, -20.50 dBm), against codes 8 and 7 before. Band 1 kept its coarse full scale and calibrated codes 16, 21 and 16 at tt, ss_cold and ff_hot. The higher trip raised band 1's swing at the top of vtune to 11.28 % above the target at ff_hot, within the 12 % of the own row swing_vtune but with the least margin of any whole-circuit figure.

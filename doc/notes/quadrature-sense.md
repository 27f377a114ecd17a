# Both quadrature senses are stable

With the ring order ip, qp, in, qn (each gate on the phase 90 degrees after its drain) and 30 pH source inductors, both quadrature senses can lock. In the first cut at 0.9 V, core_osc at tt (band 0, bank 7, vtune 0.15 V) locked with I leading from kick = 1 and with Q leading from kick = -1. Source inductors of 5 to 120 pH and series resistors in the coupling gates did not select the sense, and the gate resistors cost swing.

At the 1.3 V target with the new collector taps (core_osc, tt, schematic, 15 to 20 ns runs) the result depends on the band. In band 0 (bank 7, vtune 0.15 V, 11.6 mA) kick = -1 starts with Q leading (-80.7 degrees at 4 ns) and turns to I leading by 20 ns (0.01 degrees), so band 0 selects the right sense on its own. The 21 and 27 GHz points (band 0, bank 4, vtune 0.53 V and band 1, bank 1, vtune 0.66 V) also end with I leading from kick = -1 (0.00 and 0.02 degrees at 20 ns). In band 1 (bank 0, vtune 1.05 V, 14.4 mA) both senses hold. The wrong one runs at 28.64 GHz with 1.32 V and -27.8 dBm, against 29.02 GHz, 1.30 V and -22.4 dBm in the right one.

Only the linear part of the coupling can tell the senses apart, because the switch-conductance term (the second harmonic of the channel conductance mixing with the drain voltage) is the same in both. With the injected current lagging the gate by a phase phi, the right sense sees a loss of G sin(phi) and the wrong one a gain of the same size, so a lag, such as that of the source inductors at the top of band 1, favours the wrong sense. Three elements meant to add a phase advance or to mirror the lag were tried in band 1 (bank 0, vtune 1.05 V, 14.4 mA), each from both kicks.

| Attempt | I/Q error from kick 1 (deg) | from kick -1 (deg) | p4 right sense (dBm) | Swing right sense (V) |
|---|---|---|---|---|
| none | 0.16 | -179.9 | -22.4 | 1.30 |
| 1 pF MIM from each source to the next in the ring | 0.08 | -180.0 | -25.7 | 1.30 |
| 0.5 pF MIM from each source to the next in the ring | 0.08 | -179.9 | -25.8 | 1.30 |
| gate ring reversed (ip, qn, in, qp) | -0.07 | 179.8 | -27.8 | 1.32 |

The ring capacitors carry no fourth harmonic, because the sources are in phase there, and they make each source look capacitive at the fundamental. They cost about 3 dB of p4 and did not remove the wrong state. Reversing the gate ring only mirrors the problem, with the better p4 now in the sense named Q leading. None of the three selects the sense, so the cells keep the ring without them. The startup row, which runs from both kicks, fails in band 1 until a sense-selecting element is found.

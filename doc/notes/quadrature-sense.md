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

The ring capacitors carry no fourth harmonic, because the sources are in phase there, and they make each source look capacitive at the fundamental. They cost about 3 dB of p4 and did not remove the wrong state. Reversing the gate ring only mirrors the problem, with the better p4 now in the sense named Q leading. None of the three selects the sense, so the cells keep the ring without them.

## Band 1 at ss_cold and the base resistors

The start-up bench used to run band 0 only. Run in band 1 at the 108 GHz setting (bank 1, vtune 0.68 V, start-up code 10000, supply ramp, seeded noise and kicks at 8 ns; scratch copies of the whole analog top at ss_cold, 30 ns, schematic), the first cut showed two faults.

The first was a start without its band. The supply ramp lifts the channel of the open band switch to VDD through its 8 pF MIMs, and rppd alone takes about 40 ns to bring it back, so the switch stays off and the core starts in band 0. Both tanks ran at 22.88 GHz from kick -1 and from noise alone, still 165 degrees from quadrature at 30 ns. This is the state with I and Q co-locked near 22.9 GHz and a strong 2nd harmonic that the review saw. Four 10 um clamps from the switch channels to ground, gated by band, fix it: with them both tanks run at 27.0 GHz by 16 ns.

The second was the sense. With the band in place, all three starts (kick 1, kick -1 and noise alone) ended with Q leading, 180 degrees off, at 1.10 V. In band 1 at ss_cold the right sense is not even stable. The fix couples each base to the other tank's end through a resistor (ip to bqn, in to bqp, qp to bip, qn to bin). Against the base capacitance the injected current lags that end by nearly 90 degrees, so it feeds energy into the tanks in the I-leading sense and takes the same out of the other, whatever the network's own phase. The next table gives the attempts, each from the start that failed before.

| Attempt (ss_cold, band 1, bank 1, vtune 0.68 V, code 16) | Start | I/Q error at 30 ns (deg) | Frequency (GHz) | Swing (V) |
|---|---|---|---|---|
| first cut | kick -1 | -165, still moving | 22.88 | 1.46 |
| clamps | kick 1 | 180 | 27.01 | 1.10 |
| clamps | kick -1, noise alone | 180 | 27.01 | 1.10 |
| clamps, 1 kohm base resistors | noise alone | 0.0 | 27.40 | 1.16 |
| clamps, 2 kohm base resistors | noise alone | 0.0, locked by 16 ns | 27.26 | 1.15 |
| clamps, 2 kohm base resistors, vtune 0.71 V | kick -1 | 0.0, locked by 16 ns | 27.37 | 1.15 |

The 2 kohm resistors (rppd, 0.5 by 3.6 um) load each end far less than its 120 to 145 ohm tank and move band 1 up by about 1 %. The same scratch runs at ss_cold in band 0 (bank 6, vtune 0.66 V, kick -1) and at tt in band 1 (kick -1) locked with I leading by 14 and 10 ns. The start-up bench now runs band 1 in bank 1 and band 0 in bank 6 (the banks of the 108 and 84 GHz points) from its kick, and a start from noise alone, and prints the worst lock time.

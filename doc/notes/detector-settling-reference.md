# Detector settling

## 1. Reference of the detector bench

With the swing target at 0.65 V per side, detector reported every step as never settled (settle_start_ns of 33.9, settle_down_ns of 21.9 at tt, schematic), although the sampled det minus ref was flat to 0.1 mV after 18 ns.

Cause. The bench compared each sample, taken just before a rising clock edge, with the average of det minus ref over the last clock cycle of the segment. The average carries the comparator's kickback, which at the new levels sat 1.1 mV away from the sampled value at 0.58 V, more than the 1 mV criterion.

Fix. The final value is now a sample too, taken at the same clock phase at the end of each segment (69.85 ns and 89.85 ns). The bench then gives 17.9, 5.9 and 9.9 ns for start, step up and step down at tt (detector, schematic).

## 2. Level-shift node at the slow-hot corner

When the lock gained ss_hot (ss, 1.08 V, 85 C, wcs resistors, capacitors and bipolars), the own row detector_step read 0.622 % there against its limit of 0.5 %.

Cause. Copies of the signoff decks at tt and ss_hot, with 0 V sense sources in the I detector's follower emitters, level shift and sink, reproduced the row within 0.001 % (0.6219 % for 0.6224 % at ss_hot) and showed where the time goes. The hold node follows the falling swing and reaches its new level about 0.5 ns after the 1.7 ns step ends, and the sink current moves by less than 8 % meanwhile. What is left at the decision is the tail of det and ref settling through the level-shift resistor into the capacitance on det: the 54 fF filter and about 40 fF of sink drain and comparator gate. Read against the same clock phase one cycle later, that tail is a clean exponential of 0.41 ns at tt and 0.50 ns at ss_hot, because the wcs resistor and capacitor corners add 10 % each and the heat adds 1 % of resistance. About 1.5 ns remains between the end of the hold's fall and the sample, so the tail left 1.6 mV at ss_hot against 0.7 mV at tt.

Fix. The ripple filters of the pair, the dummy and the replica are now 4 um square, 24 fF, in place of 54 fF (cells/hq_detector.spice). The followers, hold capacitors, level shifts and sinks are unchanged, so the loading of the tank ends and the static levels stay where they were. The same probing deck now gives a tail of 0.29 ns at tt, 0.33 ns at ss_hot and 0.28 ns at ff_hot. The 48 GHz ripple on det rises from 0.022 to 0.034 mV peak to peak at ss_hot.

The row's figures before and after the change are listed below (`signoff sim signoff/hasquad.toml detector_step --corner C`, schematic blocks). The residue column is the down step's first sample less the sample at the same phase one cycle later, in mV.

| Corner | step_residue_pct, 54 fF | step_residue_pct, 24 fF | Residue, 54 fF | Residue, 24 fF |
|---|---|---|---|---|
| tt | 0.328 | 0.214 | 0.74 | 0.10 |
| ss_cold | 0.412 | 0.167 | 1.51 | 0.21 |
| ff_hot | 0.358 | 0.324 | 0.33 | 0.06 |
| ss_hot | 0.622 | 0.273 | 1.57 | 0.23 |
| ss_cold_bcs | 0.138 | 0.096 | 0.39 | 0.08 |

The row's figure now mostly comes from the comparator's reset kickback, not from the step. The bench takes the settled value as the average of det minus ref over the 2 ns after a falling clock edge (36 to 38 ns and 52 to 54 ns). That average holds the recovery from the reset kick, which depends on the previous decision. After the step down it sits 0.3 to 0.9 mV below the sample at the next decision. A smaller filter does not remove this part. In probing decks at ss_hot, 27, 18 and 13.5 fF gave 0.287, 0.254 and 0.244 %. At ff_hot, 13.5 fF gave 0.328 % against 0.324 % at 24 fF, so 24 fF was kept.

The detector bench's trip figures did not move by more than 0.22 mV, so the calibration offset of the benches stands. The figures below come from `signoff sim signoff/hasquad.toml detector --corner C` (schematic blocks) before and after the change.

| Corner | det minus ref at the trip, mV | at 0.58 V, mV | at 0.72 V, mV | det at the trip, V | Trip amplitude error, % |
|---|---|---|---|---|---|
| tt, 54 fF | -4.533 | -65.490 | 40.010 | 0.40766 | -0.1466 |
| tt, 24 fF | -4.533 | -65.442 | 40.003 | 0.40770 | -0.1479 |
| ss_cold, 54 fF | -2.345 | -60.573 | 41.439 | 0.29052 | -0.7263 |
| ss_cold, 24 fF | -2.343 | -60.358 | 41.424 | 0.29057 | -0.7276 |
| ff_hot, 54 fF | -9.111 | -71.105 | 30.495 | 0.55676 | 0.9904 |
| ff_hot, 24 fF | -9.111 | -71.087 | 30.490 | 0.55680 | 0.9884 |

In the same runs the detector bench's settling after its steps up and down is 4 ns, the first clock cycle, at all three corners, where it was up to 5.9 ns before. Its comparator decided low at 0.58 V and high at 0.72 V per side at every corner.

The planted fault (the I hold capacitor at 3.4 pF) still fails the row. Applied with `patch -p1` to a copy of the changed tree, it gave 16.19 % at ss_cold_bcs and 15.61 % at ss_hot, with the wrong decision after the step down at both.

At ss_hot the step up to 0.675 V per side settles at -3.8 mV of det minus ref, both before and after the change, so the comparator there decides low 2.2 % above the step bench's trip amplitude. The row judges only the residue, and the bench's offset of 0.0637 V was fitted at tt. The whole circuit calibrates on the offset of the fourth bench, and neither bench was run for this change.

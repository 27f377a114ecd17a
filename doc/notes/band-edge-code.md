# Band edges at the calibrated code

The tuning bench reads the two frequencies that tuning_low and tuning_high judge: the band 0 edge (band 0, bank 7, vtune 0.15 V) and the band 1 edge (band 1, bank 0, vtune at VDD less 0.15 V). Both sign-off configurations run it from the same include, benches/include/tuning.inc: signoff/hasquad.toml through benches/tuning.sp and signoff/hq_core.toml through benches/core_tuning.sp. Both simulate the extracted core with the other blocks from their schematics.

## Cause

The bench held tail code 20 at both edges and ran at a 1 ps step. The frequency moves with the tail current, and code 20 lies near the code that band 0 calibrates at its edge but far above that of band 1. On the working tree after the band-following full scale, code 20 swung 1.282 V at the band 0 edge and 1.559 V at the band 1 edge at tt, where the engine's rule keeps codes 21 and 11. At code 11 the band 1 edge lies 0.50 GHz higher.

The step reads the frequency low. Scratch runs at tt and code 20 (hq_core deck, extracted core, 1.5 ns, frequency over eight periods from 1.0 ns) gave the figures below.

| Step | Band 0 edge, GHz | Band 1 edge, GHz |
|---|---|---|
| 2 ps | 20.2192 | 28.8028 |
| 1 ps | 20.2607 | 28.8026 |
| 0.5 ps | 20.2816 | 28.8210 |
| 0.25 ps | 20.2870 | 28.8368 |

Against 0.25 ps, 1 ps reads 0.13 % low at the band 0 edge and 0.12 % at the band 1 edge, and 0.5 ps reads 0.03 % and 0.06 % low. At the band 1 edge the time-step control already holds the step near 0.6 ps (median of the 1 ps record), so 2 ps and 1 ps agree there. The swing agreed within 0.02 % at all four steps.

## Fix

Each edge is now read at the code that the engine's search keeps, the largest code whose I tank swing stays at or below the trip (twice trip_amplitude, 1.321 V), and at a 0.5 ps step. The search runs in the deck's control block, so both configurations keep a deck with its post.

- Scout runs of 2 ns at 2 ps, each started from the kick, read the swing as a Hann-weighted mean square over their last 0.6 ns.
- The next code comes from a power law of swing against code through the runs so far. Near the target the swing rises as about code^0.55 at the band 0 edge and code^0.5 at the band 1 edge. The scouts look for the smallest code above the trip, starting from code 22 at the band 0 edge and code 12 at the band 1 edge.
- The measured run, 2.5 ns at 0.5 ps at the code below that one, must itself swing at or below the trip. It is written as tune_low.raw or tune_high.raw.
- A search that has not settled after seven runs prints an Error line, which voids the run.

benches/post.py reads frequency and swing over the measured run's last nanosecond, and refuses a record shorter than 2.5 ns or with a step above 0.5 ps. The deck prints code_low and code_high, and the number of runs at each edge as runs_low and runs_high.

A code step inside one run was tried first (scratch run at tt). The step collapsed the swing to 0.35 to 0.6 V, and the swing took about 1 ns to recover, so each run now starts again from the kick.

## Figures

The table below gives `signoff sim signoff/hasquad.toml tuning` and `signoff sim signoff/hq_core.toml tuning` at the locked corners, on the working tree after the band-following full scale (schematic blocks with the extracted core in both). Both configurations calibrated the same codes in the same runs. Their figures agree to every printed digit except at ff_hot, where hq_core gave 20.6988 and 29.6236 GHz and 1.3120 V at the band 1 edge.

| Corner | code_low | code_high | f_low_ghz | f_high_ghz | swing_low_v | swing_high_v | Runs, low and high |
|---|---|---|---|---|---|---|---|
| tt | 21 | 11 | 20.2843 | 29.3036 | 1.3161 | 1.2740 | 2, 2 |
| ss_cold | 28 | 15 | 19.9355 | 28.7685 | 1.3189 | 1.3053 | 3, 3 |
| ff_hot | 17 | 11 | 20.6987 | 29.6235 | 1.3122 | 1.3119 | 5, 2 |

For comparison, the former bench (code 20, 1 ps, read over the last 1.5 ns of 4 ns) was run on the same tree. At tt this was signoff's hq_core deck. At ss_cold and ff_hot it was the same deck with signoff's header for the corner in place of the tt header, and with the detector offset of 0.098 V that preceded the present 0.090 V. The offset does not change the tuning figures: crossing (d) gave the same figures to every printed digit with either value.

| Corner | f_low_ghz | f_high_ghz | swing_low_v | swing_high_v |
|---|---|---|---|---|
| tt | 20.2588 | 28.8060 | 1.2818 | 1.5589 |
| ss_cold | 19.8576 | 28.5633 | 1.0574 | 1.4652 |
| ff_hot | 20.6264 | 29.0106 | 1.4106 | 1.5252 |

At the calibrated code the low end moved up by 0.025 to 0.078 GHz and the high end by 0.21 to 0.61 GHz. Both rows still hold at the locked corners, with 0.30 GHz left on tuning_low at ff_hot. At crossing (d), however, tuning_low now misses: 21.173 GHz. That crossing is close to the locked corner ss_cold_bcs, where the note on the band plan brings the edge back to 20.661 GHz.

## Cost

The number of runs sets the cost. A job needs at least two runs at each edge: one scout above the trip and the measured run. Job times (`signoff sim`, wall clock) were measured on the shared 8-core machine:

| Job | tt | ss_cold | ff_hot |
|---|---|---|---|
| hasquad.toml tuning | 2.0 min (load 3), 2.4 min (load 10 to 14) | 2.4 min (load 2 to 3) | 3.8 min (load about 11) |
| hq_core.toml tuning | 2.0 min (load 2 to 3), 2.3 min (load 10 to 14) | 3.6 min (load about 12) | 3.5 min (load about 11) |

Under the same load as the former deck, the new hq_core deck took 2.37 minutes against 2.13 at tt, with both run side by side as ngspice alone. At ss_cold and ff_hot the new job took 3.58 and 3.52 minutes, against 2.03 and 1.81 minutes for the former deck run alone at the same time. These are ratios of 1.1, 1.8 and 1.9. The CI run on baf3903 took 2.4 to 3.2 minutes for the hq_core tuning job (note on the run budget). Scaled by these ratios, that would be about 2.7 to 6.2 minutes. This is an estimate, not a CI measurement.

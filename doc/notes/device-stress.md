# Varactor gate stress at the bottom of vtune

The MOS varactors are sg13_lv_nmos with drain and source on vtune. Their gates were on the tank ends, so the gate oxide carried the end voltage less vtune. The ends sit at VDD and swing 0.65 V each at the target, and vtune runs from 0.15 V to VDD - 0.15 V. At 1.32 V with vtune at 0.15 V the varactor gates reached 1.83 V against their channel, above the thin oxide's rating. The coupling devices, with the gate on one end, the drain on another and the source on s1 to s4 near 1.0 V, stay near 1.0 V.

Rating. The process specification of SG13G2 (Rev. 1.2, section 2, process control parameters) gives its thin-oxide NMOS, PMOS and isolated NMOS parameters for VGS up to 1.65 V at 125 C. The kit's PSP parameters for the sg13_lv devices set safe-operating limits of 1.6 V on VGS, VGD, VGB, VDS, VDB and VSB, with the check itself switched off (SWSOA = 0). No other rating for the thin oxide was found in the kit, so 1.6 V is the limit used here.

The fourth bench prints gate_stress_max_v, the largest gate-to-source or gate-to-drain magnitude of the varactors and the coupling devices over its measurement window, with varactor_gate_max_v and coupling_gate_max_v beside it to show which group sets it. The table below gives the figures at 84 GHz and 1.32 V (fourth, `--at fout_ghz=84 --at vdd=1.32`, schematic, commit 71e6c6d with the new figure). Each corner keeps its own temperature and models.

| Corner | Calibrated code | vtune, V | Varactor, V | Coupling, V |
|---|---|---|---|---|
| tt | 10 | 0.755 | 1.193 | 0.942 |
| ss_cold | 9 | 0.953 | 0.983 | 0.930 |
| ff_hot | 10 | 0.590 | 1.343 | 0.903 |

The bench measures at the vtune that puts the output on 84 GHz, which lies mid-range. The circuit must also run at both ends of vtune (tuning_low is defined at 0.15 V, and the whole bench holds the swing at both limits), so the last measurement deck of each run above was rerun with vtune at 0.15 V and at 1.17 V, keeping band, bank and code (scratch decks, schematic, the bench's 2 ns settling and 1.5 ns window). The results are listed below.

| Corner | vtune, V | Fundamental, GHz | Swing, V | Varactor, V | Coupling, V |
|---|---|---|---|---|---|
| tt | 0.15 | 20.27 | 1.326 | **1.828** | 0.970 |
| tt | 1.17 | 21.80 | 1.370 | 0.801 | 1.022 |
| ss_cold | 0.15 | 19.85 | 1.232 | **1.776** | 0.906 |
| ss_cold | 1.17 | 21.39 | 1.317 | 0.764 | 0.990 |
| ff_hot | 0.15 | 20.67 | 1.282 | **1.807** | 0.933 |
| ff_hot | 1.17 | 22.23 | 1.305 | 0.782 | 0.961 |

Cause. At the bottom of vtune the varactor gate peaked at VDD plus the swing, 1.98 V, while its channel sat at 0.15 V. That is up to 0.23 V over the 1.6 V limit and 0.18 V over the process specification. The same 1.98 V peak is the gate-to-bulk voltage of both groups, against the model's VGB limit. Both groups are in inversion while their gates are that high, so the oxide then carries the gate-to-channel voltage. That reading is not taken from the kit's documents.

Fix made. Each varactor gate is now AC-coupled to its end through a 16 um by 16 um cap_cmim and biased through 20 kohm of rppd from vbv, which an rppd divider of about 100 kohm inside hq_core holds at 0.76 of VDD (1.00 V at 1.32 V), with a 20 um by 20 um cap_cmim on vbv. Drain and source stay on vtune, the varactors stay 10 um wide, and the core has no new port. The largest varactor gate-to-channel voltage at 1.32 V is then 1.43 V (ff_hot, vtune at 0.15 V). This is the first sizing below. A wider varactor behind a larger MIM (sizing attempt 1) held the low end of the range on the schematic with more margin, but failed tuning_high on the drawn core, so the first sizing was taken (sizing attempt 2).

The first sizing was tried only in a scratch copy of hq_core. It coupled 10 um varactors through 16 um by 16 um MIMs and held vbv at 0.76 of VDD (1.00 V at 1.32 V), with the same feed resistors and reservoir. The stress deck repeated the tt rerun above with the scratch core, and the tuning bench's deck was run with it at the three locked corners. The table below compares it with the core of that time, whose tuning figures come from the tuning bench at tt on 71e6c6d and from the CI run of 2026-12-20 on 2e8a472 at ss_cold and ff_hot (the cells are the same).

| Figure | Core before the change | Scratch core |
|---|---|---|
| varactor, vtune 0.15 V, tt at 1.32 V, code 10 | 1.828 V | 1.429 V |
| varactor, vtune 1.17 V, tt at 1.32 V, code 10 | 0.801 V | 0.854 V |
| varactor gate-to-bulk peak, same runs | 1.98 V | 1.68 V |
| swing at vtune 0.15 V, same run | 1.326 V | 1.348 V |
| tuning_low at tt / ss_cold / ff_hot | 19.887 / 19.612 / 20.238 GHz | 20.307 / 20.015 / 20.635 GHz |
| tuning_high at tt / ss_cold / ff_hot | 28.755 / 28.243 / 28.933 GHz | 29.313 / 28.986 / 29.660 GHz |
| tuning_low at ss_bcs / ff_cold_low | 20.822 / 20.513 GHz | **21.284** / **21.017** GHz |

The last row comes from the crossed corners (note on crossed corners, same method). The series MIM and the lower gate bias move the tuning range up by 0.4 to 0.75 GHz. Both tuning rows still hold at the locked corners, with 0.37 GHz left on tuning_low at ff_hot against 0.76 GHz before, but tuning_low fails at ss_bcs and ff_cold_low, by 0.28 and 0.02 GHz. As sized, the arrangement was therefore not ready, and the low end had to be restored by a wider varactor or a larger series MIM. At the bottom of vtune the stress is vbv plus the gate swing less 0.15 V, so the divider ratio trades it against the low end of the range. The overlap of adjacent band and bank codes, the fourth bench's table of band and bank frequencies and the fourth-harmonic rows were not rerun with the scratch core, and quadrature was checked only at the one tt point (I/Q error 0.007 degree).

## Sizing attempt 1

The varactors were widened from 10 um in two fingers to 15 um in three 5 um fingers, the series MIMs made 20 um by 20 um, and vbv set to 0.75 of VDD by rppd of 48 um over 144 um (0.988 V at 1.32 V in the runs below). The feed resistors and the reservoir are those of the scratch sizing. All figures in this section are from the schematic, on 71e6c6d with the working tree's uncommitted changes and this core. The fourth bench now reads the varactor gates inside the core (gip, gin, gqp and gqn) for varactor_gate_max_v.

Stress. The fourth bench was run at 84 GHz and 1.32 V at each corner (`--at fout_ghz=84 --at vdd=1.32`), and its last measurement deck was rerun with vtune at 0.15 V and 1.17 V, keeping band 0, bank 6 and the calibrated code (scratch decks, the bench's 2 ns settling and 1.5 ns window). The results are listed below, with the largest gate-to-bulk voltage of the varactors beside them.

| Corner | Code | vtune, V | Fundamental, GHz | Swing, V | Varactor, V | Gate to bulk, V | Coupling, V |
|---|---|---|---|---|---|---|---|
| tt | 9 | 0.653 (bench) | 21.006 | 1.266 | 0.882 | | 0.949 |
| tt | 9 | 0.15 | 19.887 | 1.270 | **1.378** | 1.534 | 0.938 |
| tt | 9 | 1.17 | 22.043 | 1.389 | 0.858 | 1.620 | 1.067 |
| ss_cold | 8 | 0.811 (bench) | 21.017 | 1.205 | 0.702 | | 0.919 |
| ss_cold | 8 | 0.15 | 19.445 | 1.124 | **1.318** | 1.474 | 0.830 |
| ss_cold | 8 | 1.17 | 21.500 | 1.285 | 0.816 | 1.584 | 0.986 |
| ff_hot | 10 | 0.527 (bench) | 20.991 | 1.314 | 1.010 | | 0.955 |
| ff_hot | 10 | 0.15 | 20.287 | 1.343 | **1.409** | 1.562 | 0.981 |
| ff_hot | 10 | 1.17 | 22.468 | 1.422 | 0.852 | 1.626 | 1.076 |

The largest varactor figure is 1.41 V at ff_hot, under the 1.5 V aimed for and 0.42 V below the core before the change. The varactor gate-to-bulk peak falls from 1.98 V to 1.63 V and now occurs at the top of vtune, where the gate stays within 0.46 V of its channel. The coupling devices are unchanged, and their gates still reach VDD plus the swing against the bulk.

Tuning. The tuning bench ran at the locked corners and its deck at the four crossings (note on crossed corners, same method, deck of this working tree). The table below gives the results, with the core before the change for comparison. Its tt figures come from the tuning bench on this working tree before the change, and its other figures from the note on crossed corners and from the CI run of 2026-12-20 on 2e8a472, both without the base resistors of the sense selection.

| Corner | tuning_low, GHz | tuning_high, GHz | Before, GHz |
|---|---|---|---|
| tt | 19.577 | 28.732 | 19.947 / 28.741 |
| ss_cold | 19.416 | 28.469 | 19.612 / 28.243 |
| ff_hot | 19.774 | 28.961 | 20.238 / 28.933 |
| ss_hot_low | 19.240 | 28.243 | 19.548 / 28.255 |
| ff_cold_low | 20.318 | 29.267 | 20.513 / 29.133 |
| ff_wcs | 18.736 | 28.040 | 19.200 / 27.605 |
| ss_bcs | 20.637 | 29.600 | 20.822 / 29.600 |

The least margin on tuning_low is 0.36 GHz at ss_bcs, against 0.18 GHz before, and on tuning_high 1.04 GHz at ff_wcs, against 0.61 GHz.

Overlap. Copies of the tuning deck ran band 1, bank 7 with vtune at 0.15 V against band 0, bank 0 at VDD - 0.15 V (code 20, as the tuning bench). Band 0's top lies above band 1's bottom at every locked corner, as listed below.

| Corner | Band 1, bank 7, bottom, GHz | Band 0, bank 0, top, GHz | Overlap, GHz |
|---|---|---|---|
| tt | 22.360 | 24.304 | 1.94 |
| ss_cold | 21.738 | 24.164 | 2.43 |
| ff_hot | 22.755 | 24.509 | 1.75 |

The same copies ran every pair of adjacent bank codes at tt, bank k at the top of vtune against bank k + 1 at the bottom. Every pair overlaps, as the table below shows.

| Pair | Band 0, top / bottom, GHz | Overlap, GHz | Band 1, top / bottom, GHz | Overlap, GHz |
|---|---|---|---|---|
| 0 and 1 | 24.304 / 21.636 | 2.67 | 28.732 / 24.996 | 3.74 |
| 1 and 2 | 23.799 / 21.253 | 2.55 | 28.082 / 24.489 | 3.59 |
| 2 and 3 | 23.276 / 20.918 | 2.36 | 27.423 / 24.051 | 3.37 |
| 3 and 4 | 22.825 / 20.514 | 2.31 | 26.850 / 23.522 | 3.33 |
| 4 and 5 | 22.297 / 20.202 | 2.09 | 26.174 / 23.130 | 3.04 |
| 5 and 6 | 21.915 / 19.871 | 2.04 | 25.677 / 22.718 | 2.96 |
| 6 and 7 | 21.517 / 19.577 | 1.94 | 25.165 / 22.360 | 2.81 |

Fourth harmonic. The fourth bench at tt and 84 GHz on the nominal supply (`--at fout_ghz=84`) gave the figures below. The figures before the change are those of the same bench on this working tree before the change and were not rerun here.

| Figure | Before | Attempt 1 |
|---|---|---|
| p4 | -24.35 dBm | -22.81 dBm |
| I/Q error | 0.004 deg | 0.005 deg |
| Supply power | 24.98 mW | 27.10 mW |

The search settled at code 11 with vtune at 0.572 V and 1.300 V of swing. The 2.1 mW more comes from the tails, since the divider draws about 12 uA, so the tanks need more current for the same swing with the new varactor arrangement. Its cause was not analysed further.

The gate bias must also settle after the supply ramp. A copy of the tuning deck at tt and 1.32 V with the 1 ns ramp of the start-up bench, band 0, bank 6, code 9 and vtune at 0.15 V ran for 30 ns (scratch deck). vbv averaged 0.95 V from 5 to 10 ns and 0.99 V after 10 ns, the gates' mean stayed within 0.06 V of it from 5 ns on, and the varactor gate-to-channel voltage never exceeded 1.384 V, the value it kept once the swing had built up.

The whole, startup and mismatch benches, the crossings other than tuning, and the model row code_overlap were not run with this core.

## Sizing attempt 2

Drawn at the sizes of attempt 1, the core passed DRC and LVS, but tuning_high on the extracted layout was 26.81, 26.50 and 27.10 GHz at tt, ss_cold and ff_hot, against the 27 GHz limit (note on the core layout). Each varactor gate node carries about 11 fF of wiring, most of it the bottom plate of its MIM, which the schematic does not have. The schematic therefore went back to the first sizing: 10 um varactors in two fingers, 16 um by 16 um MIMs, and vbv at 0.76 of VDD from rppd of 46 um over 146 um, with the feed resistors and the reservoir as before. Its figures, with the base resistors and the output traps of the present core, are given below. All come from the working tree on 71e6c6d.

Stress. The scratch decks of attempt 1 at vtune 0.15 V were rerun with this core (84 GHz setting, band 0, bank 6, 1.32 V, the codes of attempt 1, schematic). The table below lists the results.

| Corner | Code | Fundamental, GHz | Swing, V | Varactor, V | Gate to bulk, V | Coupling, V | vbv, V |
|---|---|---|---|---|---|---|---|
| tt | 9 | 20.794 | 1.327 | **1.410** | 1.567 | 0.997 | 1.002 |
| ss_cold | 8 | 20.302 | 1.200 | **1.361** | 1.519 | 0.898 | 1.002 |
| ff_hot | 10 | 21.254 | 1.386 | **1.432** | 1.584 | 1.028 | 1.001 |

Tuning. The tuning bench on the schematic (`signoff sim signoff/hasquad.toml tuning`) and the tuning bench of the drawn core on its extraction (`signoff run signoff/hq_core.toml`, SIGNOFF PASS) gave the figures below.

| Corner | tuning_low, schematic, GHz | tuning_high, schematic, GHz | f_low, extracted, GHz | tuning_high, extracted, GHz |
|---|---|---|---|---|
| tt | 20.360 | 29.303 | 19.551 | 27.593 |
| ss_cold | 20.111 | 28.992 | 19.264 | 27.243 |
| ff_hot | 20.648 | 29.567 | 19.850 | 27.913 |

On the schematic tuning_low keeps 0.35 GHz at ff_hot. At the crossed corners the schematic's low end reaches 21.12 GHz at ff_cold_low, above the limit, while the extracted core gives 20.19 GHz there (note on crossed corners). The schematic misses about 0.8 GHz of layout capacitance at the low end, so the extracted figures are the ones that the core must meet.

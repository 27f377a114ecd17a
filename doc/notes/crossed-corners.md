# Crossed corners

The locked corners pair the slow MOS corner with the low supply, the cold end and wcs passives and bipolars, and the fast one with the high supply, the hot end and bcs. The specification's ranges (1.08 to 1.32 V, -20 to 85 C) also allow the four crossings below. Each block's shortest bench was run once at each of them. The diode corner follows the MOS corner, as signoff sets it, and crossings (a) and (b) keep the passives and bipolars of the locked corner that shares their MOS corner.

| Crossing | MOS | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| (a) ss_hot_low | ss | 1.08 V | 85 C | wcs |
| (b) ff_cold_low | ff | 1.08 V | -20 C | bcs |
| (c) ff_wcs | ff | 1.32 V | 27 C | wcs |
| (d) ss_bcs | ss | 1.08 V | 27 C | bcs |

signoff runs only its locked corners, so each run is the deck that signoff built for the bench at tt (run.sp with its cells.spice, schematic, commit 71e6c6d), with its model lines replaced by a header for the crossing, run with ngspice and then with benches/post.py as signoff calls it. The same method with a tt header gives signoff's tail_step figures at tt to every printed digit. A header holds the kit's corner sections named in the table above, the option line of signoff/hasquad.toml, `.temp` and `.param vdd`, so the runs can be repeated on a changed core. Figures marked yes in the Core column rest on cells/hq_core.spice and must be rerun when it changes. The coupling_cell bench carries its own copy of the coupling devices and does not read that file, but it must follow the core's coupling network by hand.

## Pass conditions

The blocks with no row of their own are held to the conditions that their benches and the engine imply. The comparator must decide all four pattern edges at each common mode, within the clock's 1.9 ns high phase, because the engine samples dec on the falling edge. The detector bench must see its comparator decide low at 0.58 V and high at 0.72 V per side. core_osc runs at fixed 12 mA tails, so its swing and fourth harmonic are only compared with tt, and its emitters must stay above the 0.10 V that the tail DAC needs. Other figures are listed against tt.

## (a) ss_hot_low

Crossing (a), slow MOS at 85 C and 1.08 V with wcs passives and bipolars, gave the figures below.

| Bench | Figure | Limit or condition | Value | tt | Core |
|---|---|---|---|---|---|
| tail_step | step_error_pct, % | within 1 (tail_settle) | -0.56 | -0.40 | no |
| tail_step | full_scale_ma, mA |  | 21.74 | 26.51 | no |
| comparator | correct_low | 4 of 4 at 0.25 V | 4 | 4 | no |
| comparator | correct_high | 4 of 4 at 0.70 V | 2 | 4 | no |
| comparator | delay_low_ps, ps | below 1900 | 901 | 527 | no |
| comparator | delay_high_ps, ps | below 1900 | 3791 | 1163 | no |
| detector | decisions | low at 0.58 V, high at 0.72 V | low, high | low, high | no |
| detector | det_high_v, V |  | 0.373 | 0.452 | no |
| detector | amp_error_pct, % |  | 1.58 | -0.13 | no |
| tuning | f_low_ghz, GHz | at most 21.0 (tuning_low) | 19.548 | 19.887 | yes |
| tuning | f_high_ghz, GHz | at least 27.0 (tuning_high) | 28.255 | 28.755 | yes |
| core_osc | swing_v, V |  | 1.084 | 1.292 | yes |
| core_osc | p4_dbm, dBm |  | -31.08 | -21.33 | yes |
| core_osc | iq_error_deg, deg |  | -0.015 | -0.005 | yes |
| core_osc | emitter_min_v, V | at least 0.10 | 0.186 | 0.286 | yes |
| coupling_cell | p4_dbm, dBm |  | -24.23 | -22.55 | no |
| coupling_cell | injection_ratio |  | 0.334 | 0.326 | no |
| coupling_cell | cmb_v, V |  | 0.838 | 0.960 | no |
| startup | lock_ns, ns | at most 50 (startup, kick 1) | 14.79 | 12.67 | yes |

## (b) ff_cold_low

Crossing (b), fast MOS at -20 C and 1.08 V with bcs passives and bipolars, gave the figures below.

| Bench | Figure | Limit or condition | Value | tt | Core |
|---|---|---|---|---|---|
| tail_step | step_error_pct, % | within 1 (tail_settle) | -0.61 | -0.40 | no |
| tail_step | full_scale_ma, mA |  | 23.09 | 26.51 | no |
| comparator | correct_low | 4 of 4 at 0.25 V | 4 | 4 | no |
| comparator | correct_high | 4 of 4 at 0.70 V | 2 | 4 | no |
| comparator | delay_low_ps, ps | below 1900 | 536 | 527 | no |
| comparator | delay_high_ps, ps | below 1900 | 3822 | 1163 | no |
| detector | decisions | low at 0.58 V, high at 0.72 V | low, high | low, high | no |
| detector | det_high_v, V |  | 0.381 | 0.452 | no |
| detector | amp_error_pct, % |  | -1.52 | -0.13 | no |
| tuning | f_low_ghz, GHz | at most 21.0 (tuning_low) | 20.513 | 19.887 | yes |
| tuning | f_high_ghz, GHz | at least 27.0 (tuning_high) | 29.133 | 28.755 | yes |
| core_osc | swing_v, V |  | 1.324 | 1.292 | yes |
| core_osc | p4_dbm, dBm |  | -19.04 | -21.33 | yes |
| core_osc | iq_error_deg, deg |  | -0.011 | -0.005 | yes |
| core_osc | emitter_min_v, V | at least 0.10 | 0.145 | 0.286 | yes |
| coupling_cell | p4_dbm, dBm |  | -20.53 | -22.55 | no |
| coupling_cell | injection_ratio |  | 0.313 | 0.326 | no |
| coupling_cell | cmb_v, V |  | 0.844 | 0.960 | no |
| startup | lock_ns, ns | at most 50 (startup, kick 1) | 10.95 | 12.67 | yes |

## (c) ff_wcs

Crossing (c), fast MOS at 1.32 V and 27 C with wcs passives and bipolars, gave the figures below.

| Bench | Figure | Limit or condition | Value | tt | Core |
|---|---|---|---|---|---|
| tail_step | step_error_pct, % | within 1 (tail_settle) | -0.33 | -0.40 | no |
| tail_step | full_scale_ma, mA |  | 31.55 | 26.51 | no |
| comparator | correct_low | 4 of 4 at 0.25 V | 4 | 4 | no |
| comparator | correct_high | 4 of 4 at 0.70 V | 4 | 4 | no |
| comparator | delay_low_ps, ps | below 1900 | 347 | 527 | no |
| comparator | delay_high_ps, ps | below 1900 | 476 | 1163 | no |
| detector | decisions | low at 0.58 V, high at 0.72 V | low, high | low, high | no |
| detector | det_high_v, V |  | 0.435 | 0.452 | no |
| detector | amp_error_pct, % |  | 0.59 | -0.13 | no |
| tuning | f_low_ghz, GHz | at most 21.0 (tuning_low) | 19.200 | 19.887 | yes |
| tuning | f_high_ghz, GHz | at least 27.0 (tuning_high) | 27.605 | 28.755 | yes |
| core_osc | swing_v, V |  | 1.162 | 1.292 | yes |
| core_osc | p4_dbm, dBm |  | -23.52 | -21.33 | yes |
| core_osc | iq_error_deg, deg |  | -0.005 | -0.005 | yes |
| core_osc | emitter_min_v, V | at least 0.10 | 0.380 | 0.286 | yes |
| coupling_cell | p4_dbm, dBm |  | -21.48 | -22.55 | no |
| coupling_cell | injection_ratio |  | 0.311 | 0.326 | no |
| coupling_cell | cmb_v, V |  | 1.086 | 0.960 | no |
| startup | lock_ns, ns | at most 50 (startup, kick 1) | 12.52 | 12.67 | yes |

## (d) ss_bcs

Crossing (d), slow MOS at 1.08 V and 27 C with bcs passives and bipolars, gave the figures below.

| Bench | Figure | Limit or condition | Value | tt | Core |
|---|---|---|---|---|---|
| tail_step | step_error_pct, % | within 1 (tail_settle) | -0.63 | -0.40 | no |
| tail_step | full_scale_ma, mA |  | 21.56 | 26.51 | no |
| comparator | correct_low | 4 of 4 at 0.25 V | 4 | 4 | no |
| comparator | correct_high | 4 of 4 at 0.70 V | 2 | 4 | no |
| comparator | delay_low_ps, ps | below 1900 | 960 | 527 | no |
| comparator | delay_high_ps, ps | below 1900 | 3790 | 1163 | no |
| detector | decisions | low at 0.58 V, high at 0.72 V | low, high | low, high | no |
| detector | det_high_v, V |  | 0.459 | 0.452 | no |
| detector | amp_error_pct, % |  | -0.83 | -0.13 | no |
| tuning | f_low_ghz, GHz | at most 21.0 (tuning_low) | 20.822 | 19.887 | yes |
| tuning | f_high_ghz, GHz | at least 27.0 (tuning_high) | 29.600 | 28.755 | yes |
| tuning, calibrated code | f_low_ghz, GHz | at most 21.0 (tuning_low) | **21.173** | 20.284 | yes |
| tuning, calibrated code | f_high_ghz, GHz | at least 27.0 (tuning_high) | 29.931 | 29.304 | yes |
| tuning, calibrated code | code_low, code_high | | 22, 13 | 21, 11 | yes |
| tuning, calibrated code | swing_low_v, swing_high_v, V | at most 1.321 (trip) | 1.306, 1.302 | 1.316, 1.274 | yes |
| core_osc | swing_v, V |  | 1.422 | 1.292 | yes |
| core_osc | p4_dbm, dBm |  | -20.36 | -21.33 | yes |
| core_osc | iq_error_deg, deg |  | 0.007 | -0.005 | yes |
| core_osc | emitter_min_v, V | at least 0.10 | 0.192 | 0.286 | yes |
| coupling_cell | p4_dbm, dBm |  | -23.65 | -22.55 | no |
| coupling_cell | injection_ratio |  | 0.338 | 0.326 | no |
| coupling_cell | cmb_v, V |  | 0.835 | 0.960 | no |
| startup | lock_ns, ns | at most 50 (startup, kick 1) | 13.91 | 12.67 | yes |

The rows marked calibrated code come from the working tree after the band-following full scale. On that tree the tuning bench reads each band edge at the code that meets the swing target and at a 0.5 ps step (note on band edges at the calibrated code). The rows were made by the same method, from the run.sp and cells.spice that `signoff sim signoff/hasquad.toml tuning` built (schematic blocks with the extracted core), and their tt column is that run at tt. tuning_low misses by 0.17 GHz. On the same tree the former deck, at code 20 and 1 ps, gave 21.127 and 29.561 GHz with swings of 1.233 and 1.556 V, against 20.963 GHz and 1.617 V at the band 0 edge in the third pass below. The calibrated code and the finer step therefore add 0.046 GHz to the low end, and the rest came with the tree's changes since the third pass.

## Findings

Tail settling, tuning, the detector's decisions, core_osc's emitter headroom and start-up met their limits at every crossing. Two rows fail, both in the fourth bench, which this pass did not set out to run, and the comparator's known limit at 0.70 V common mode recurs.

The fourth harmonic fails at crossing (a) in band 1. benches/fourth.py was run by hand at 108 GHz with the (a) header and the signoff netlist of the cells in place of signoff's (schematic, its own frequency and code search). It railed at code 31 and measured the figures below.

| Figure | Limit | Value |
|---|---|---|
| p4_dbm | at least -28 dBm | **-34.85** |
| iq_error_deg | at most 3 deg | **23.50** |
| swing_v | 1.30 V target | 0.913 |
| vce_max_v | | 1.292 |
| emitter_min_v | | 0.115 |
| supply_mw | | 42.46 |

Cause. At 85 C the core needs far more current for the same swing than at ss_cold, which has the same wcs passives and bipolars. core_osc at 12 mA swings 1.084 V at (a) against 1.308 V at ss_cold (same method, ss_cold header), while the tail DAC's full scale at (a) is 21.7 mA (tail_step). Band 1 already needs code 30 at ss_cold (whole, CI run of 2026-12-20 on 2e8a472), so at (a) the search rails and the swing stays 30 % short. The cores were within 0.84 degree of quadrature at code 16 before the first decision and 23.5 degrees out at code 31. The cause of that drift was not analysed. No fix was attempted. It needs more full-scale current from the tail DAC, or less loss in band 1. Both failures in the fourth bench are core figures.

The fourth harmonic also fails with the ss_cold models at 1.32 V. The vce row runs the fourth bench there, and at 84 GHz it prints p4_dbm = -29.26 against -28 (fourth, ss_cold, `--at fout_ghz=84 --at vdd=1.32`, schematic, 71e6c6d). The row p4 is judged only at each corner's own supply, so this point is not held by signoff. The calibrated code was 9 with 1.255 V of swing, 3.5 % under target. The cause was not analysed.

The comparator misses the 0.70 V common mode at every crossing at 1.08 V, as it does at ss_cold (note on the comparator's common mode at the cold corner). It decides 2 of 4 edges and the delay runs to a whole period. In use, the detector holds det and ref at 0.27 to 0.46 V at these crossings, and the detector bench's comparator decided correctly at all of them. Scratch runs of the comparator deck at one common mode each gave the delays below, all with 4 of 4 decisions.

| Common mode | (a) ss_hot_low | (b) ff_cold_low | (d) ss_bcs |
|---|---|---|---|
| 0.45 V | 1030 ps | 611 ps | 1120 ps |
| 0.50 V | 1147 ps | 671 ps | 1285 ps |
| 0.55 V | 1372 ps | 782 ps | 1645 ps |

The smallest margin on a row is tuning_low at crossing (d), 20.822 GHz against 21.0 GHz, against 0.76 GHz of margin at ff_hot. Any change that raises the low end of the tuning range must be checked there first. Start-up ran from kick 1 only, and the kick -1 start was not run at any crossing.

## Second pass on the changed core

The core then changed: base resistors that select the quadrature sense, clamps on the band switch channels, split pairs, output traps and AC-coupled varactor gates (notes on the quadrature sense, the mismatch contributions and the device stress). The blocks outside the core did not change, so the first pass stands for them. The core's figures were rerun with the same headers and method on the working tree of 71e6c6d, on the schematic and, for tuning, also on the extraction of the drawn core (the deck and netlist of `signoff run signoff/hq_core.toml` at tt, with the tt header swapped). The tuning figures of the final core are given below.

| Crossing | tuning_low, schematic, GHz | tuning_high, schematic, GHz | f_low, extracted, GHz | tuning_high, extracted, GHz | Band 1 top swing, extracted, V |
|---|---|---|---|---|---|
| (a) ss_hot_low | 19.946 | 28.753 | 19.082 | 27.158 | **0.004** |
| (b) ff_cold_low | **21.119** | 29.925 | 20.192 | 28.026 | 1.279 |
| (c) ff_wcs | 19.531 | 28.562 | 18.912 | 27.137 | 1.023 |
| (d) ss_bcs | **21.365** | 30.210 | 20.341 | 28.138 | 1.245 |

On the schematic the low end misses the 21 GHz limit at (b) and (d), by 0.12 and 0.37 GHz. The extracted core, which carries the layout capacitance that the schematic's wire loads underestimate, keeps 0.81 GHz at (b) and 0.66 GHz at (d), so these two misses are of the schematic, not of the drawn core.

At (a) the extracted core does not oscillate in band 1 at the top of vtune within the tuning bench's 4 ns at its fixed code 20 (0.004 V of swing; the frequency read from that record means nothing). The schematic core swings 1.285 V there. The drawn core adds about 25 fF on each base and 11 fF on each varactor gate node, and at 85 C on the slow corner the tail DAC gives least. Whether the calibrated code, up to 31, starts band 1 at (a) on the extracted core was not run. It must be, with the start-up bench on the extracted core, before the core can count as closed at this crossing.

The fourth bench at (a) and 108 GHz was rerun by hand on the core with the base resistors, traps and split pairs but before the varactor change (schematic). Band 1 still railed at code 31, but with 1.249 V of swing (3.9 % under the target), p4 of -25.03 dBm and an I/Q error of 0.018 degree, against -34.85 dBm and 23.5 degrees on the first core. Its supply power was 45.2 mW, which no row judges away from tt.

The start-up deck (kick 1, 52 ns, band 1 at the 108 GHz setting and band 0 at the 84 GHz setting) ran at the four crossings on that same core before the varactor change. Both band starts locked with I leading, as listed below. The start from noise alone was stopped before it finished at every crossing, to free the machine, and was not run.

| Crossing | Band 1 lock, ns | Band 0 lock, ns | Final I/Q error, deg |
|---|---|---|---|
| (a) ss_hot_low | 19.34 | 14.88 | 0.007 / -0.003 |
| (b) ff_cold_low | 11.68 | 12.81 | -0.008 / -0.009 |
| (c) ff_wcs | 12.36 | 11.74 | 0.000 / -0.001 |
| (d) ss_bcs | 14.28 | 14.07 | 0.004 / -0.003 |

What failed, in short: the comparator's 0.70 V common mode at the three 1.08 V crossings (not a common mode that the detector gives), p4 at (a) on the first core (fixed by the base resistors), the schematic's low end at (b) and (d) (met on the extracted core), and band 1 at the top of vtune at (a) on the extracted core at code 20, which is open.

## Third pass on the drawn core

The second pass read the drawn core from a netlist in which Magic wrote each MOS finger as a device of its own. The kit's PSP model gives such a netlist more capacitance than the drawn multi-finger devices carry (note on the core layout, section 4.6), so its extracted figures above were low, and its conclusion that the low-end misses were the schematic's alone does not stand. The benches of `signoff/hasquad.toml` now simulate the drawn core with its fingers merged, after the I/Q balance and the larger Cc of that note (sections 4.7 and 4.8). The tuning deck of that configuration was rerun at the four crossings with the same headers, on the working tree after those changes (on commit 201acbc).

| Crossing | tuning_low, GHz | tuning_high, GHz | Band 0 bottom swing, V | Band 1 top swing, V |
|---|---|---|---|---|
| (a) ss_hot_low | 19.685 | 28.234 | 1.375 | 1.293 |
| (b) ff_cold_low | 20.801 | 29.482 | 1.635 | 1.548 |
| (c) ff_wcs | 19.328 | 28.200 | 1.573 | 1.487 |
| (d) ss_bcs | 20.963 | 29.585 | 1.617 | 1.551 |

Both rows are met at the four crossings. The low end keeps 0.04 GHz at (d), which is the smallest margin of any crossing; before the larger Cc it missed there by 0.175 GHz and at (b) by 0.003 GHz (the same deck on the core of section 4.7). At (a) band 1 now swings 1.29 V at the top of vtune at the deck's fixed code 20.

The start-up deck of the CI run on ba8be42 (kick 1, 36 ns a start) was then run by hand on the drawn core at crossing (a), with the same header. Band 1 locked at 18.30 ns with a final I/Q error of 1.18 degree, band 0 at 15.80 ns (0.31 degree), and the start from noise alone in band 1 at 18.08 ns (1.19 degree), all with I leading. The kick -1 start was not run there, the other crossings were not rerun with this deck, and the fourth and whole benches were not run at the crossings on the drawn core.

What failed in the third pass, in short: on the final drawn core the tuning deck met both rows at the four crossings and the start at (a) locked in both bands; on the drawn core before the larger Cc the low end missed at (b) and (d), by 0.003 and 0.175 GHz.

## Fourth pass at the calibrated code

After band 0 moved to fine codes, the tuning deck reads each band edge at the code that the engine keeps and at a 0.5 ps step (note on band edges at the calibrated code). Crossing (d) was rerun with that deck (table in section (d)). tuning_low misses there: 21.173 GHz against 21.0 GHz at code 22, with 1.306 V of swing. The earlier pass met it at 20.963 GHz only because code 20 then drove the band 0 edge to 1.617 V, and the larger swing lowers the frequency. The miss is not mended. It needs more band 0 capacitance in the drawn core, which moves every band 0 setting and the overlap with band 1, and is left to a change of the core. The locked corners keep tuning_low with 0.30 GHz of margin at ff_hot.

What failed over the four passes, in short: p4 and iq_phase in band 1 at crossing (a) on the schematic (code 31 railed, -34.85 dBm), the comparator at 0.70 V common mode at every 1.08 V crossing (outside the detector's range), and tuning_low at crossing (d) at the calibrated code (21.173 GHz). The p4 miss at 1.32 V with ss_cold's models is now held by the own row p4_high_supply and met.

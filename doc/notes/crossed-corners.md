# Crossed corners

The locked corners tt, ss_cold and ff_hot pair the slow MOS corner with the low supply, the cold end and wcs passives and bipolars, and the fast one with the high supply, the hot end and bcs. ss_hot and ss_cold_bcs keep the slow MOS corner at 1.08 V and move the temperature and the passives. The specification's ranges (1.08 to 1.32 V, -20 to 85 C) also allow the two crossings below, which CI does not run. Their diode corner follows the MOS corner, as signoff sets it.

| Crossing | MOS | Supply | Temperature | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| (b) ff_cold_low | ff | 1.08 V | -20 C | bcs |
| (c) ff_wcs | ff | 1.32 V | 27 C | wcs |

Crossings (a) ss_hot_low and (d) ss_bcs of the earlier passes are now locked corners run by CI, as ss_hot and ss_cold_bcs (the latter at -20 C where (d) was at 27 C), so their tables are no longer kept here.

## 1. Method

signoff runs only its locked corners. Each figure below therefore comes from the deck that `signoff sim signoff/hasquad.toml BENCH --corner tt` built (run.sp with its cells.spice), with signoff's tt header replaced by one for the crossing and run by ngspice with signoff's start-up file, then by the bench's post script as signoff calls it. `benches/crossing.py` does this:

```
python3 benches/crossing.py tuning ff_cold_low \
    --from build/signoff/hasquad.sim.tuning/spec/tuning/tt --to /tmp/tuning_ff_cold_low
```

For the start-up bench the job's kick is given as `--at kick=1.0` or `--at kick=-1.0`, and `--from` names the tt folder of the same kick (`tt_kick_1.0` or `tt_kick_-1.0`). The script refuses a deck that does not carry exactly signoff's tt header, and a kick that differs from the one that signoff wrote into the deck. The header lines that it writes are listed below, with `$MODELS` for `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`. Both `.param vdd` lines of the deck are replaced, the one after the header and the one that signoff appends at the end.

| Line | (b) ff_cold_low | (c) ff_wcs |
|---|---|---|
| title | `* run at ff, 1.08 V, -20 C, res bcs, cap bcs, hbt bcs` | `* run at ff, 1.32 V, 27 C, res wcs, cap wcs, hbt wcs` |
| MOS | `.lib $MODELS/cornerMOSlv.lib mos_ff`, `.lib $MODELS/cornerMOShv.lib mos_ff` | the same |
| passives | `.lib $MODELS/cornerRES.lib res_bcs`, `.lib $MODELS/cornerCAP.lib cap_bcs` | `res_wcs`, `cap_wcs` |
| bipolars | `.lib $MODELS/cornerHBT.lib hbt_bcs` | `hbt_wcs` |
| diodes | `.lib $MODELS/cornerDIO.lib dio_ff` | the same |
| temperature | `.temp -20` | `.temp 27` |
| supply | `.param vdd=1.08` | `.param vdd=1.32` |

The bondpad library line, `.option seed=1` with the options of `signoff/hasquad.toml`, and every line of the bench are kept. As a check, the script's deck for the locked corner ff_hot, made from the tail_step deck at tt, was identical to the one that signoff wrote for ff_hot, and gave the same figures (step_error_pct -0.336516 %, full_scale_ma 41.426 mA).

Every run below was made on the tree of commit 5d44839 of main (band switch of 600 um, bank MIMs at 1.6 times, inner section of 20 pH, DAC bias leg of 1.875 mA, band 0 at 0.63 of full scale, detector ripple filters of 24 fF). The blocks are simulated from their schematics, and the benches marked yes in the Core column also simulate the drawn core, `build/pex/hq_core.spice` as `make build` extracts and merges it. Those figures must be rerun when the core changes. The coupling_cell bench carries its own copy of the coupling devices, which must follow the core's coupling network by hand. The tt column holds the `signoff sim` runs at tt that provided the decks.

## 2. Pass conditions

The tuning, start-up and tail_step figures are held to their locked rows. The blocks with no row of their own are held to the conditions that their benches and the engine imply. The comparator must decide all four pattern edges at each common mode, within the clock's 1.9 ns high phase, because the engine samples dec on the falling edge. The detector bench must see its comparator decide low at 0.58 V and high at 0.72 V per side. core_osc runs at fixed 12 mA tails, so its swing and fourth harmonic are only compared with tt, and its emitters must stay above the 0.10 V that the tail DAC needs. The start-up bench runs each start for 22 ns, so a start that has not locked by about 21 ns fails the bench. The other figures are listed against tt.

## 3. (b) ff_cold_low

Crossing (b), fast MOS at -20 C and 1.08 V with bcs passives and bipolars, gave the figures below.

| Bench | Figure | Limit or condition | (b) | tt | Core |
|---|---|---|---|---|---|
| tail_step | step_error_pct, % | within 1 (tail_settle) | -0.76 | -0.45 | no |
| tail_step | full_scale_ma, mA | | 27.93 | 32.63 | no |
| comparator | correct_low | 4 of 4 at 0.25 V | 4 | 4 | no |
| comparator | correct_high | 4 of 4 at 0.70 V | **2** | 4 | no |
| comparator | delay_low_ps, ps | below 1900 | 536 | 527 | no |
| comparator | delay_high_ps, ps | below 1900 | **3822** | 1163 | no |
| detector | decisions | low at 0.58 V, high at 0.72 V | low, high | low, high | no |
| detector | det_low_v, det_high_v, V | | 0.274, 0.381 | 0.347, 0.452 | no |
| detector | amp_error_pct, % | | -1.53 | -0.15 | no |
| tuning | f_low_ghz, GHz | at most 21.0 (tuning_low) | 20.452 | 19.604 | yes |
| tuning | f_high_ghz, GHz | at least 27.0 (tuning_high) | 29.021 | 28.497 | yes |
| tuning | code_low, code_high | | 20, 10 | 21, 9 | yes |
| tuning | swing_low_v, swing_high_v, V | at most 1.321 (trip) | 1.295, 1.291 | 1.318, 1.287 | yes |
| core_osc | swing_v, V | | 1.089 | 1.044 | yes |
| core_osc | p4_dbm, dBm | | -26.84 | -31.97 | yes |
| core_osc | iq_error_deg, deg | | 0.526 | 0.688 | yes |
| core_osc | emitter_min_v, V | at least 0.10 | 0.158 | 0.299 | yes |
| coupling_cell | p4_dbm, dBm | | -20.53 | -22.55 | no |
| coupling_cell | injection_ratio | | 0.313 | 0.326 | no |
| coupling_cell | cmb_v, V | | 0.844 | 0.960 | no |
| startup | lock_ns, kick 1, ns | at most 50 (startup) | 13.08 | 14.70 | yes |
| startup | lock_ns, kick -1, ns | at most 50 (startup) | 13.08 | 14.70 | yes |

tuning_low holds at (b) with 0.55 GHz of margin. On the core before the band plan the same crossing gave 21.034 GHz at the calibrated code, a miss of 0.034 GHz. The band plan lowered the bottom of band 0 at every corner, at tt from 20.284 GHz in the CI run of f6e4c7a to 19.604 GHz. Every start locked with I leading, in band 1 at 12.50 ns (kick 1) and 12.47 ns (kick -1), and in band 0 at 13.08 ns in both senses. The start from noise alone locked at 12.50 ns.

## 4. (c) ff_wcs

Crossing (c), fast MOS at 1.32 V and 27 C with wcs passives and bipolars, gave the figures below.

| Bench | Figure | Limit or condition | (c) | tt | Core |
|---|---|---|---|---|---|
| tail_step | step_error_pct, % | within 1 (tail_settle) | -0.38 | -0.45 | no |
| tail_step | full_scale_ma, mA | | 38.61 | 32.63 | no |
| comparator | correct_low | 4 of 4 at 0.25 V | 4 | 4 | no |
| comparator | correct_high | 4 of 4 at 0.70 V | 4 | 4 | no |
| comparator | delay_low_ps, ps | below 1900 | 347 | 527 | no |
| comparator | delay_high_ps, ps | below 1900 | 476 | 1163 | no |
| detector | decisions | low at 0.58 V, high at 0.72 V | low, high | low, high | no |
| detector | det_low_v, det_high_v, V | | 0.335, 0.436 | 0.347, 0.452 | no |
| detector | amp_error_pct, % | | 0.57 | -0.15 | no |
| tuning | f_low_ghz, GHz | at most 21.0 (tuning_low) | 18.788 | 19.604 | yes |
| tuning | f_high_ghz, GHz | at least 27.0 (tuning_high) | 27.834 | 28.497 | yes |
| tuning | code_low, code_high | | 22, 10 | 21, 9 | yes |
| tuning | swing_low_v, swing_high_v, V | at most 1.321 (trip) | 1.305, 1.290 | 1.318, 1.287 | yes |
| core_osc | swing_v, V | | 0.939 | 1.044 | yes |
| core_osc | p4_dbm, dBm | | -34.23 | -31.97 | yes |
| core_osc | iq_error_deg, deg | | 0.711 | 0.688 | yes |
| core_osc | emitter_min_v, V | at least 0.10 | 0.397 | 0.299 | yes |
| coupling_cell | p4_dbm, dBm | | -21.48 | -22.55 | no |
| coupling_cell | injection_ratio | | 0.311 | 0.326 | no |
| coupling_cell | cmb_v, V | | 1.086 | 0.960 | no |
| startup | lock_ns, kick 1, ns | at most 50 (startup) | 13.71 | 14.70 | yes |
| startup | lock_ns, kick -1, ns | at most 50 (startup) | 13.71 | 14.70 | yes |

tuning_high keeps 0.83 GHz at (c), its least margin at either crossing. Every start locked with I leading, in band 1 at 12.75 ns (kick 1) and 12.83 ns (kick -1), and in band 0 at 13.71 ns in both senses. The start from noise alone locked at 12.83 ns.

## 5. Findings

Every locked row that these benches feed is met at both crossings. Neither crossing bounds a tuning row. The tuning bench at the locked corners, run on the same tree (`signoff sim signoff/hasquad.toml tuning`), gave the figures below, and the crossings lie inside them.

| Row | Limit | Bound among the locked corners | (b) ff_cold_low | (c) ff_wcs |
|---|---|---|---|---|
| tuning_low | at most 21.0 GHz | 20.661 GHz at ss_cold_bcs | 20.452 GHz | 18.788 GHz |
| tuning_high | at least 27.0 GHz | 27.582 GHz at ss_hot | 29.021 GHz | 27.834 GHz |

The one condition missed is the comparator's at 0.70 V common mode at (b), where it decides 2 of 4 edges and the delay reads a whole period (3822 ps against 1900 ps). The cause is the one found at ss_cold (note on the comparator's common mode at the cold corner). At 1.08 V the PMOS input pair has only 0.38 V of source-gate voltage with its gates at 0.70 V, and at -20 C that is too little to regenerate within the evaluation phase. The comparator never sees that common mode in use, because the detector holds det and ref at 0.27 to 0.38 V at (b). The comparator deck with its common modes changed, run at (b) with the same header, gave the delays below for a 2 mV input, all with 4 of 4 decisions.

| Common mode | 0.35 V | 0.45 V | 0.55 V | 0.60 V | 0.65 V |
|---|---|---|---|---|---|
| Delay at (b), ps | 557 | 611 | 782 | 1012 | 1567 |

Up to 0.65 V it decides within 1.6 ns, 0.27 V above the highest det of the detector bench at (b). No cell was changed.

The fourth, whole, detector_step, mismatch and model benches were not run at the crossings. The fourth and model benches are command benches that build their own decks from the header that signoff hands them, so this method cannot make them. p4, iq_phase, vce, gate_stress and the code search at the crossings are therefore not known on this core.

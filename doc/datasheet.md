# hasquad datasheet

Two-band quadrature LC source for 84 to 108 GHz on IHP SG13G2

## 1. Description

hasquad delivers the fourth harmonic of two 21 to 27 GHz oscillators, 84 to 108 GHz, into a 50 ohm load for a rotational-spectroscopy gas sensor. Each oscillator is a cross-coupled npn13G2 pair on a tapped differential inductor. A band switch across the inner section of the inductor, a 3-bit MIM bank and MOS varactors set the frequency. Four zero-biased sg13_lv NMOS devices couple the tank ends, force quadrature and act as a passive sub-harmonic mixer, so every harmonic but the 4n-th cancels at their common source node, which drives the output through an AC coupling and 2nd-harmonic traps.

Each oscillator has its own tail, a 5-bit binary DAC of single NMOS devices. An emitter-follower peak detector on the I tank and a replica follower at the trip reference feed a StrongARM comparator, and the calibration engine, written in SystemVerilog, binary-searches the tail code on its decisions after every reset and every change of band or bank. The DAC's full scale follows the band. Band 0 takes 0.86 of band 1's current a code, so that its low end still searches unrailed at ss_hot, where the detector reads about 3 % low.

The block diagram shows the blocks and their signals.

```
    vtune  band  bank[2:0]
      |     |     |
 +----v-----v-----v-----------------+  ends, collector taps,  +-------------+
 | hq_core                          |  switch taps, centre    | hq_inductor |
 |  oscillator I     oscillator Q   |<----------------------->|   x2        |
 |  coupling network, output net ---+-----> out (50 ohm load)  +-------------+
 |                                  |<------>  hq_source_inductor x4
 |                                  |<------>  hq_output_inductor (2nd-harmonic traps)
 +--+-----------+----------+--------+
    | tail_i    | tail_q   | ip in qp qn (outer ends)
 +--v-----------v------+ +-v-----------+  det  +---------------+  dec  +--------+
 | hq_tail, I and Q    | | hq_detector |------>| hq_comparator |------>| hq_cal |
 +--^------------------+ +-^-----------+  ref  +-------^-------+       +---+----+
    |  vbn                 |  vtarget                  | clk               |
 +--+---------------+      |                                               |
 | hq_bias  <- iref |------+                                               |
 |          <- band |  (band 0 at 0.86 of the full scale)                   |
 +------------------+                                                      |
    code[4:0] to the shared bit switches  <--------------------------------+
```

## 2. Ports

The ports of the analog top and of the engine are listed below.

| Port | Direction | Level or range | Load or source |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | at most 46 mW at tt and the calibrated code on the settings of rows power and power_handover (section 5); band 1, bank 3 draws more, so a host does not use it (section 4) |
| out | output | fourth harmonic, AC-coupled | 50 ohm to ground |
| vtune | input | 0.15 V to VDD - 0.15 V, held at VDD/2 from a reset or a change of band or bank until busy falls | MOS varactor gates through 200 ohm in the benches |
| band | input | CMOS level, 0 selects the low band | band switch and bias switch gates, through a kit buffer |
| bank[2:0] | input | CMOS level, 7 is the largest capacitance | bank switch gates, through kit buffers |
| iref | input | 50 uA into the reference diode | current source that follows the supply ramp |
| vtarget | input | VDD + 0.660 V - 0.090 V at the 1.30 V target | replica follower gate, through 1 kohm in the benches |
| clk | input | 250 MHz, CMOS level | comparator and engine, through sg13g2_buf_4 |
| rst_n | input | active low, asynchronous assertion, released only once VDD lies within 1.08 to 1.32 V, because the search is made at the supply of that moment | engine reset synchroniser |
| busy | output | high while a search runs | engine output |
| railed | output | high if the last search ended at code 0 or 31 | engine output |
| code[4:0], dec | internal | tail code from the engine, decision to the engine | shared bit switches, sg13g2_buf_1 |

## 3. Operating conditions and limits

Every figure of section 5 holds within the conditions below, with the tail code searched at the present supply and temperature (section 6).

| Quantity | Minimum | Typical | Maximum |
|---|---|---|---|
| Supply voltage | 1.08 V | 1.2 V | 1.32 V |
| Junction temperature | -20 C | 27 C | 85 C |
| vtune | 0.15 V | | VDD - 0.15 V |
| Clock | | 250 MHz | |
| Reference current | | 50 uA | |

The five corners of the lock pair these conditions with the kit's process corners as listed below. ss_hot gives the least tail current and the most band 1 loss, and ss_cold_bcs the highest low end of the tuning range.

| Corner | MOS | Supply | Temperature | Resistors, capacitors, bipolars | Benches run |
|---|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical | every bench that a row reads |
| ss_cold | slow | 1.08 V | -20 C | wcs | whole, fourth, startup, tuning, model, detector_step, tail_step |
| ff_hot | fast | 1.32 V | 85 C | bcs | whole, fourth, startup, tuning, model, detector_step, tail_step |
| ss_hot | slow | 1.08 V | 85 C | wcs | fourth, startup, tuning, model, detector_step, tail_step |
| ss_cold_bcs | slow | 1.08 V | -20 C | bcs | tuning, model, detector_step, tail_step |

The whole circuit runs at the first three corners, and the fourth bench and the start-up bench at the first four. The mismatch samples, supply power and the engine's testbench and flow are judged at tt only. A row that does not run at a corner has an empty cell in that corner's column of section 5.

The device stresses are held by two rows of section 5, both at 1.32 V and the calibrated code at both band ends: vce, the highest npn13G2 collector-emitter voltage against the specification's 1.5 V, and the own row gate_stress, the largest gate-to-channel voltage of the varactors and the coupling devices against the kit's 1.6 V rating for the thin-oxide devices.

## 4. Frequency plan

The two bands share one bank and one varactor set, and band 1 shorts the inner section of the tapped inductor. Band 0 covers the range from its bottom up over the former gap between the bands, and band 1 serves only the top, where its search ends unrailed at the swing target. Every band and bank code whose search ends unrailed at every vtune counts as usable, and the overlap between the bands is counted between usable codes only (row code_overlap, with the ends of the specification's range as neighbours). The settings that the fourth bench chooses from are listed below.

| Band | Tank | Banks in the plan | Share of band 1's DAC full scale | Serves |
|---|---|---|---|---|
| 0 | whole tapped inductor | 0 to 7 | 0.86 | 84 GHz up to and past the handover at 100.5 GHz |
| 1 | inner section shorted by the band switch | 0 to 3 | 1 | the handover up to 108 GHz |

Band 1, bank 3 fails the power row at tt at its calibrated code, so a host uses band 0 or band 1, banks 0 to 2. Band 0 reaches every frequency of band 1, bank 3, so the range loses nothing by it.

Band 1's larger banks need more tail current than the DAC gives at ss_cold and ss_hot, so they are left out of the plan. The fourth bench takes band 0 wherever it reaches a frequency, and within a band the smallest bank that leaves some room to both ends of its vtune curve.

The handover at 100.5 GHz output lies inside the former gap. It is calibrated and measured in both bands, once in band 0 near its top and once in band 1 near its bottom, by the own rows p4_handover, power_handover and rail_margin_handover. At ss_hot a gap of 359.61 MHz (1.4 %) in the CI run of def800b remains between band 0's top and band 1, bank 0, the one band 1 setting whose search ends unrailed there (note on the band plan). It is listed as unmet in section 8.

## 5. Electrical characteristics

The table below gives every row of the specification and the project's own rows at the five corners. Where a row has several points, their figures are joined by a slash in the order of the Points column, and a point without a figure reads not measured. The figures of the generated tables come from the CI run named in each table's marker, the comment line that `make datasheet` writes above the table. The layout has since gained three substrate ties below each band switch (notes on the core layout, section 4.9). In the CI run of 2026-12-24 on a fresh clone of f27df78, which has them, no figure of the table moved by more than 0.6 % from the one given, the largest move being spurs at tt (41.766 dB against 41.577 dB), and code_overlap read -359.73 MHz at ss_hot.

The words of the Source column are defined below.

| Source | Meaning |
|---|---|
| extracted core, schematic blocks | the drawn core as signoff extracts it from the layout (Magic, capacitance only, MOS fingers merged back into the drawn devices), with the tails, bias, detector, comparator and inductors from their schematics |
| model | the numpy and scipy model, with its parameters from block runs at the same corner |
| Icarus | the engine's self-checking Icarus testbench |
| OpenROAD | the engine's OpenROAD flow with sg13g2_stdcell |

<!-- results table: generated by analysis/tables.py from the CI run of 2026-12-21 on a fresh clone of def800b; do not edit -->
| Row | Limit | Points | tt | ss_cold | ff_hot | ss_hot | ss_cold_bcs | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | at least -28 | band=0, band=1 | -22.87 / -20.658 |  |  |  |  | dBm | extracted core, schematic blocks |
| function | at least -28 | band=0, band=1 | -22.87 / -20.658 | -23.658 / -22.724 | -20.641 / -18.901 |  |  | dBm | extracted core, schematic blocks |
| swing | at most 12 | band=0, band=1 | 3.385 / 0.001 | 2.233 / 1.254 | 0.19 / 0.957 |  |  | % | extracted core, schematic blocks |
| startup | at most 50 | kick=1, kick=-1 | 14.307 / 14.232 | 16.666 / 16.666 | 12.667 / 12.667 | 18.038 / 18.754 |  | ns | extracted core, schematic blocks |
| p4 | at least -28 | fout_ghz=84, fout_ghz=96, fout_ghz=108 | -21.383 / -20.997 / -21.921 | -23.106 / -23.516 / -23.198 | -21.569 / -20.014 / -19.915 | -19.578 / -22.008 / -20.099 |  | dBm | extracted core, schematic blocks |
| iq_phase | at most 3 | fout_ghz=84, fout_ghz=96, fout_ghz=108 | 0.334 / 0.564 / 0.759 | 0.458 / 0.914 / 1.118 | 0.25 / 0.368 / 0.438 | 0.213 / 0.667 / 0.558 |  | deg | extracted core, schematic blocks |
| vce | at most 1.5 | fout_ghz=84 vdd=1.32, fout_ghz=108 vdd=1.32 | 1.2395 / 1.1908 | 1.29 / 1.2312 | 1.1801 / 1.146 | 1.2684 / 1.2176 |  | V | extracted core, schematic blocks |
| power | at most 46 | fout_ghz=84, fout_ghz=96, fout_ghz=108 | 35.614 / 26.878 / 32.938 |  |  |  |  | mW | extracted core, schematic blocks |
| spurs | at least 15 |  | 41.577 worst of 10 samples |  |  |  |  | dB | extracted core, schematic blocks |
| tuning_low | at most 21 |  | 19.6093 | 19.129 | 20.158 | 18.995 | 20.6616 | GHz | extracted core, schematic blocks |
| tuning_high | at least 27 |  | 28.4966 | 28.0569 | 28.709 | 27.5823 | 29.2416 | GHz | extracted core, schematic blocks |
| code_overlap | at least 0 |  | 419.35 | 156.86 | 656.26 | -359.61 | 359.31 | MHz | model |
| model_agreement | at most 3 |  | 1.887 | 0.169 | 1.324 | 1.366 | 1.182 | dB | model |
| phase_noise | at most -88 |  | -105.02 | -105.91 | -101.42 | -104.85 | -103.21 | dBc/Hz | model |
| engine_bench | at most 0 |  | 0 |  |  |  |  |  | Icarus |
| engine_reset | at most 0 |  | 0 |  |  |  |  |  | Icarus |
| flow_routing | at most 0 |  | 0 |  |  |  |  |  | OpenROAD |
| flow_setup | at least 0 |  | 0.521 |  |  |  |  | ns | OpenROAD |
| flow_hold | at least 0 |  | 0.117 |  |  |  |  | ns | OpenROAD |
| swing_vtune | at most 12 | band=0, band=1 | 3.682 / 7.743 | 4.458 / 6.886 | 5.677 / 7.565 |  |  | % | extracted core, schematic blocks |
| first_decision | at least 50 | band=0, band=1 | 53.849 / 53.849 | 53.962 / 53.962 | 53.781 / 53.781 |  |  | ns | extracted core, schematic blocks |
| detector_step | at most 0.5 |  | 0.214148 | 0.166639 | 0.323828 | 0.273481 | 0.0960281 | % | extracted core, schematic blocks |
| tail_settle | -1 to 1 |  | -0.446453 | -0.920698 | -0.336393 | -0.612678 | -0.771789 | % | extracted core, schematic blocks |
| fourth_swing | at most 12 | fout_ghz=84, fout_ghz=96, fout_ghz=108 | 0.591 / 0.567 / 2.601 | 0.955 / 1.65 / 2.222 | 0.855 / 1.242 / 0.97 | 1.76 / 0.95 / 3.053 |  | % | extracted core, schematic blocks |
| rail_margin | at least 1 | fout_ghz=84, fout_ghz=96, fout_ghz=108 | 14 / 10 / 11 | 13 / 11 / 13 | 12 / 10 / 12 | 5 / 13 / 12 |  | codes | extracted core, schematic blocks |
| p4_handover | at least -28 | band=0 fout_ghz=100.5, band=1 fout_ghz=100.5 | -23.112 / -21.161 | -23.724 / -21.975 | -20.678 / -18.74 | -22.981 / -21.94 |  | dBm | extracted core, schematic blocks |
| power_handover | at most 46 | band=0 fout_ghz=100.5, band=1 fout_ghz=100.5 | 22.322 / 42.797 |  |  |  |  | mW | extracted core, schematic blocks |
| rail_margin_handover | at least 1 | band=0 fout_ghz=100.5, band=1 fout_ghz=100.5 | 8 / 15 | 9 / 11 | 9 / 15 | 10 / 0 |  | codes | extracted core, schematic blocks |
| rail_margin_high_supply | at least 1 | fout_ghz=84 vdd=1.32, fout_ghz=108 vdd=1.32 | 12 / 10 | 12 / 9 | 12 / 12 | 15 / 12 |  | codes | extracted core, schematic blocks |
| p4_high_supply | at least -28 | fout_ghz=84 vdd=1.32, fout_ghz=108 vdd=1.32 | -21.79 / -21.301 | -23.241 / -23.849 | -21.569 / -19.915 | -21.601 / -22.012 |  | dBm | extracted core, schematic blocks |
| gate_stress | at most 1.6 | fout_ghz=84 vdd=1.32, fout_ghz=108 vdd=1.32 | 1.0592 / 1.0206 | 1.1511 / 0.9851 | 0.9708 / 0.9953 | 1.0192 / 0.9566 |  | V | extracted core, schematic blocks |
<!-- end of results table -->

The project's own rows hold what the specification's rows leave open. They are listed below, with the corners they run at.

| Row | Bench | Points | Corners | Holds |
|---|---|---|---|---|
| swing_vtune | whole | each band | tt, ss_cold, ff_hot | swing against target at mid-range and both vtune limits after the search |
| first_decision | whole | each band | tt, ss_cold, ff_hot | first decision of the search after the supply ramp, later than the start-up limit |
| detector_step | detector_step | | all five | detector residue at the first decision after the search's largest step, against the trip amplitude |
| tail_settle | tail_step | | all five | tail current one 4 ns cycle after the code step 10000 to 11000, against its final value |
| fourth_swing | fourth | 84, 96 and 108 GHz | all but ss_cold_bcs | calibrated swing of the fourth bench against target |
| rail_margin | fourth | 84, 96 and 108 GHz | all but ss_cold_bcs | codes between the searched code and the nearer end of the DAC |
| p4_handover | fourth | 100.5 GHz in band 0 and in band 1 | all but ss_cold_bcs | fourth harmonic at the handover, calibrated in each band |
| power_handover | fourth | 100.5 GHz in band 0 and in band 1 | tt | supply power at the handover's calibrated codes |
| rail_margin_handover | fourth | 100.5 GHz in band 0 and in band 1 | all but ss_cold_bcs | codes between the handover's searched code and the nearer end of the DAC |
| rail_margin_high_supply | fourth | 84 and 108 GHz at 1.32 V | all but ss_cold_bcs | codes between the searched code and the nearer end of the DAC on the vce row's jobs |
| p4_high_supply | fourth | 84 and 108 GHz at 1.32 V | all but ss_cold_bcs | fourth harmonic at the top of the supply range |
| gate_stress | fourth | 84 and 108 GHz at 1.32 V | all but ss_cold_bcs | largest gate-to-channel voltage of the varactors and coupling devices |

The rail margins keep every search of the fourth bench off code 0 and code 31, so that no calibrated point rests on a railed code.

## 6. Calibration

The engine runs from the 250 MHz clock. After the synchronised reset it holds the first trial code, 10000, for ten cycles while the oscillators and the combining node start, then decides one bit in two cycles from the MSB: the trial bit is applied on a rising edge, the comparator decides in the next high phase, the engine samples dec on the falling edge and clears the bit if the swing is above the trip. The first decision falls after the 50 ns start-up limit (own row first_decision). A change of band or bank restarts the search at 10000 without the hold, because the oscillators keep running. busy is high from reset until the last bit is decided. railed is raised when the search ends at code 0 or 31.

The engine follows neither the supply nor the temperature, so the host repeats the search (rst_n, or a change of band or bank) after either moves. A code held while they moved was seen to fail the swing, p4 and vce rows in whole-circuit runs with the engine. vtune stays at VDD/2 during a search (vtune row, section 2), because the detector reads the peak of the tank ends, whose harmonic content changes with vtune. A search made at either end of vtune was seen to fail the swing and p4 rows once vtune moved. The whole bench searches at VDD/2 and then visits both vtune limits (row swing_vtune). The fourth bench searches at the vtune of its output point, so its rows do not follow this order.

The engine's Icarus testbench checks every code against a plant model, and a reset test fails on any unknown output. The engine passes the kit's OpenROAD flow with sg13g2_stdcell at 250 MHz with no routing violation and no negative slack at the slow and fast Liberty corners with a 5 % derate (section 5, rows flow_setup and flow_hold).

## 7. Typical curves

The plots below are drawn by `analysis/plots.py` (through `make datasheet`) from the run folders of the same CI run as the results table of section 5. The tuning curves and the sweep come from the model with the parameters that its bench fitted at each corner in that run. The start-up, spectrum and mismatch plots come from the transistor benches (extracted core, schematic blocks).

The model's fundamental against vtune, at the 1.30 V swing target, is shown for every band and bank at the five corners. The grey lines are the 21.0 and 27.0 GHz edges of the tuning rows.

![Tuning curves](plots/tuning_model.png)

The model's fourth harmonic against output frequency, 84 to 108 GHz in 0.5 GHz steps, at the swing target and on the usable code nearest mid-range vtune, is shown at the five corners. A break in a curve marks frequencies that no usable code reaches at that corner. A cross on the lower edge marks a frequency where the model cannot predict p4, and `make datasheet` prints the reason for each. `make sweep` prints the same sweep as a table, and its recorded results are kept in the note on the model.

![Fourth harmonic against output frequency](plots/p4_sweep_model.png)

The I/Q error during the start from the supply ramp (kick 1, tt) is shown for both bands, with the 3 degree lines of the iq_phase limit.

![Start-up I/Q error](plots/startup_iq.png)

The output harmonics at the 96 GHz point at tt, from the fourth bench's measurement at the calibrated code, are shown with the -28 dBm limit of p4.

![Output spectrum at 96 GHz](plots/spectrum_96ghz.png)

The 2nd and 6th harmonic rejection of the ten fixed-seed mismatch samples at the 96 GHz setting (spurs row) is shown against its 15 dB limit.

![Mismatch samples](plots/mismatch_samples.png)

The drawn core, as `layout/hq_core.py` writes it, is shown below.

![Core layout](hq_core_layout.png)

## 8. Not met

The pending list, copied below from `signoff/pending`, names every row that is not met and every part that is not built.

<!-- pending list: generated by analysis/tables.py from signoff/pending; do not edit -->
- `hasquad:spec:code_overlap`: -359.61 MHz at ss_hot, between band 0, bank 0 and band 1, bank 0, the one band 1 code whose search ends unrailed there; met at the other four corners, 656.26 MHz at most (CI runs of 2026-12-21 on fresh clones of 40a9b5f and def800b, model from block runs on the extracted core with schematic blocks); at ss_hot band 1 below about 25.6 GHz does not reach the swing target at code 30, and band 0's top is held down by tuning_low at ss_cold_bcs
- `hasquad:spec:rail_margin_handover`: 0 codes at ss_hot in band 1 at 100.5 GHz: bank 2 searched to code 31 with 1.255 V (p4 -21.94 dBm, 51.6 mW), the gap of the code_overlap row seen on the transistors; met at the other seven jobs, band 0 at ss_hot with code 10 (CI runs of 2026-12-21 on fresh clones of 40a9b5f and def800b, extracted core with schematic blocks)
- `hasquad:faults:inductor_inner_typo`: the fault's row, code_overlap, is open at ss_hot, so it fails without the fault too; the same patch is caught by tuning_low in the fault inductor_inner_typo_edge, and by code_overlap at ss_cold_bcs (-858.09 MHz in a design run of the model bench on a patched copy)
- `vref_trip`: the trip is still set by the vtarget input, which must sit above VDD; the on-chip trip from a ground-referenced vref by matched rppd ratios is not built (design review DR27)
- `swing_targets`: target[1:0] and its lower swing targets are not built; every run uses the 1.30 V target (design review DR34)
- `recalibration`: the recal input and the tracking mode of the engine are not built; the engine searches once and holds its code (design review DR26, DR31 to DR33)
- `tail_matching`: each tail bit is one wide device at L = 0.13 um, so the I and Q tails differ by about 4 % under mismatch and the I/Q error exceeds 3 degrees in 5 of 10 samples at the 108 GHz setting (design review DR28; make mismatch-ends on the previous core)
- `drawn_periphery`: hq_tail, hq_bias, hq_detector and hq_comparator are simulated from their schematics with wire loads; their layouts and configurations are not built
<!-- end of pending list -->

The gap between the bands at ss_hot (section 4) is not met. No locked row judges the cases below, which are recorded in the design notes.

| Case | Figure | Note |
|---|---|---|
| comparator at 0.70 V common mode at the crossing of fast MOS, 1.08 V and -20 C with bcs passives, on the final cells | 2 of 4 decisions, outside the detector's range there of 0.27 to 0.38 V; 4 of 4 from 0.35 to 0.65 V | crossed corners |
| I/Q error of the ten mismatch samples at the 108 GHz setting, code 16, on the cells before the band plan | -5.8 to +4.4 degrees (the iq_phase row holds 3 degrees without mismatch) | mismatch contributions |

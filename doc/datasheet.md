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
| vdd, vss | supply | 1.08 to 1.32 V | at most 46 mW at tt and the calibrated code (rows power and power_handover, section 5) |
| out | output | fourth harmonic, AC-coupled | 50 ohm to ground |
| vtune | input | 0.15 V to VDD - 0.15 V | MOS varactor gates through 200 ohm in the benches |
| band | input | CMOS level, 0 selects the low band | band switch and bias switch gates, through a kit buffer |
| bank[2:0] | input | CMOS level, 7 is the largest capacitance | bank switch gates, through kit buffers |
| iref | input | 50 uA into the reference diode | current source that follows the supply ramp |
| vtarget | input | VDD + 0.660 V - 0.090 V at the 1.30 V target | replica follower gate, through 1 kohm in the benches |
| clk | input | 250 MHz, CMOS level | comparator and engine, through sg13g2_buf_4 |
| rst_n | input | active low, asynchronous assertion | engine reset synchroniser |
| busy | output | high while a search runs | engine output |
| railed | output | high if the last search ended at code 0 or 31 | engine output |
| code[4:0], dec | internal | tail code from the engine, decision to the engine | shared bit switches, sg13g2_buf_1 |

## 3. Operating conditions and limits

The conditions below hold every figure of section 5.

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

Band 1's larger banks need more tail current than the DAC gives at ss_cold and ss_hot, so they are left out of the plan. The fourth bench takes band 0 wherever it reaches a frequency, and within a band the smallest bank that leaves some room to both ends of its vtune curve.

The handover at 100.5 GHz output lies inside the former gap. It is calibrated and measured in both bands, once in band 0 near its top and once in band 1 near its bottom, by the own rows p4_handover, power_handover and rail_margin_handover. At ss_hot a gap of about 1 % remains between band 0's top and band 1, bank 0, the one band 1 setting whose search ends unrailed there (note on the band plan). It is listed as unmet in section 8.

## 5. Electrical characteristics

The table below gives every row of the specification and the project's own rows at the five corners. Where a row has several points, their figures are joined by a slash in the order of the Points column, and a point without a figure reads not measured. The figures of the generated tables come from the CI run named in each table's marker, the comment line that `make datasheet` writes above the table.

The words of the Source column are defined below.

| Source | Meaning |
|---|---|
| extracted core, schematic blocks | the drawn core as signoff extracts it from the layout (Magic, capacitance only, MOS fingers merged back into the drawn devices), with the tails, bias, detector, comparator and inductors from their schematics |
| model | the numpy and scipy model, with its parameters from block runs at the same corner |
| Icarus | the engine's self-checking Icarus testbench |
| OpenROAD | the engine's OpenROAD flow with sg13g2_stdcell |

<!-- results table: generated by analysis/tables.py from the CI run of 2026-12-21 on a fresh clone of f6e4c7a; do not edit -->
| Row | Limit | Points | tt | ss_cold | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|---|
| function_tt | at least -28 | band=0, band=1 | -21.303 / -19.697 |  |  | dBm | schematic |
| function | at least -28 | band=0, band=1 | -21.303 / -19.697 | -22.569 / -21.25 | -20.495 / -17.969 | dBm | schematic |
| swing | at most 12 | band=0, band=1 | 0.297 / 1.913 | 0.04 / 1.088 | 0.636 / 3.65 | % | schematic |
| startup | at most 50 | kick=1, kick=-1 | 13.349 / 13.349 | 15.646 / 15.599 | 11.501 / 11.501 | ns | schematic |
| p4 | at least -28 | fout_ghz=84, fout_ghz=96, fout_ghz=108 | -22.429 / -22.185 / -20.108 | -22.682 / -24.07 / -20.467 | -22.465 / -20.401 / -18.847 | dBm | schematic |
| iq_phase | at most 3 | fout_ghz=84, fout_ghz=96, fout_ghz=108 | 0.397 / 0.809 / 0.644 | 0.529 / 1.237 / 0.782 | 0.292 / 0.455 / 0.395 | deg | schematic |
| vce | at most 1.5 | fout_ghz=84 vdd=1.32, fout_ghz=108 vdd=1.32 | 1.2354 / 1.1956 | 1.3009 / 1.2548 | 1.1932 / 1.1567 | V | schematic |
| power | at most 46 | fout_ghz=84, fout_ghz=96, fout_ghz=108 | 25.48 / 19.002 / 36.991 |  |  | mW | schematic |
| spurs | at least 15 |  | 32.183 worst of 10 samples |  |  | dB | schematic |
| tuning_low | at most 21 |  | 20.2843 | 19.9355 | 20.6987 | GHz | schematic |
| tuning_high | at least 27 |  | 29.3036 | 28.7685 | 29.6235 | GHz | schematic |
| code_overlap | at least 0 |  | 870.67 | 590.44 | 1013.16 | MHz | model |
| model_agreement | at most 3 |  | 0.711 | 0.547 | 0.228 | dB | model |
| phase_noise | at most -88 |  | -104.36 | -105.19 | -102.88 | dBc/Hz | model |
| engine_bench | at most 0 |  | 0 |  |  |  | Icarus |
| engine_reset | at most 0 |  | 0 |  |  |  | Icarus |
| flow_routing | at most 0 |  | 0 |  |  |  | OpenROAD |
| flow_setup | at least 0 |  | 0.521 |  |  | ns | OpenROAD |
| flow_hold | at least 0 |  | 0.117 |  |  | ns | OpenROAD |
| swing_vtune | at most 12 | band=0, band=1 | 7.154 / 10.756 | 6.862 / 9.987 | 6.782 / 11.276 | % | schematic |
| first_decision | at least 50 | band=0, band=1 | 53.85 / 53.85 | 53.962 / 53.962 | 53.782 / 53.782 | ns | schematic |
| detector_step | at most 0.5 |  | 0.327624 | 0.412474 | 0.358305 | % | schematic |
| tail_settle | -1 to 1 |  | -0.405002 | -0.796524 | -0.308113 | % | schematic |
| fourth_swing | at most 12 | fout_ghz=84, fout_ghz=96, fout_ghz=108 | 0.539 / 1.985 / 0.543 | 0.76 / 3.333 / 2.65 | 0.893 / 0.824 / 0.725 | % | schematic |
| p4_high_supply | at least -28 | fout_ghz=84 vdd=1.32, fout_ghz=108 vdd=1.32 | -23.054 / -21.22 | -23.084 / -22.893 | -22.465 / -18.847 | dBm | schematic |
| gate_stress | at most 1.6 | fout_ghz=84 vdd=1.32, fout_ghz=108 vdd=1.32 | 1.0121 / 1.0299 | 1.0112 / 0.9757 | 1.3424 / 1.0638 | V | schematic |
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
Nothing is open.
<!-- end of pending list -->

The gap between the bands at ss_hot (section 4) is not met. No locked row judges the cases below, which are recorded in the design notes.

| Case | Figure | Note |
|---|---|---|
| comparator at 0.70 V common mode at the crossing of fast MOS, 1.08 V and -20 C with bcs passives, on the final cells | 2 of 4 decisions, outside the detector's range there of 0.27 to 0.38 V; 4 of 4 from 0.35 to 0.65 V | crossed corners |
| I/Q error of the ten mismatch samples at the 108 GHz setting, code 16, on the cells before the band plan | -5.8 to +4.4 degrees (the iq_phase row holds 3 degrees without mismatch) | mismatch contributions |

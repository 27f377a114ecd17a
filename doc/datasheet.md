# hasquad datasheet

Two-band quadrature LC source for 84 to 108 GHz on IHP SG13G2

## 1. Description

hasquad delivers the fourth harmonic of two 21 to 27 GHz oscillators, 84 to 108 GHz, into a 50 ohm load for a rotational-spectroscopy gas sensor. Each oscillator is a cross-coupled npn13G2 pair on a tapped differential inductor. A band switch across the inner section of the inductor, a 3-bit MIM bank and MOS varactors set the frequency. Four zero-biased sg13_lv NMOS devices couple the tank ends, force quadrature and act as a passive sub-harmonic mixer, so every harmonic but the 4n-th cancels at their common source node, which drives the output through an AC coupling and 2nd-harmonic traps.

Each oscillator has its own tail, a 5-bit binary DAC of single NMOS devices. An emitter-follower peak detector on the I tank and a replica follower at the trip reference feed a StrongARM comparator, and the calibration engine, written in SystemVerilog, binary-searches the tail code on its decisions after every reset and every change of band or bank. The DAC's full scale follows the band: band 0 takes half of band 1's current a code, so both bands calibrate on fine steps.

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
 |          <- band |  (band 0 halves the DAC full scale)                   |
 +------------------+                                                      |
    code[4:0] to the shared bit switches  <--------------------------------+
```

## 2. Ports

The ports of the analog top and of the engine are listed below.

| Port | Direction | Level or range | Load or source |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | 19 to 37 mW at tt and the calibrated code (row power, section 4) |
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

The conditions below hold every figure of section 4. The corners pair them as tt (1.2 V, 27 C, typical models), ss_cold (1.08 V, -20 C, slow MOS with wcs passives and bipolars) and ff_hot (1.32 V, 85 C, fast MOS with bcs).

| Quantity | Minimum | Typical | Maximum |
|---|---|---|---|
| Supply voltage | 1.08 V | 1.2 V | 1.32 V |
| Junction temperature | -20 C | 27 C | 85 C |
| vtune | 0.15 V | | VDD - 0.15 V |
| Clock | | 250 MHz | |
| Reference current | | 50 uA | |

The device stresses are held by two rows of section 4, both at 1.32 V and the calibrated code at both band ends: vce, the highest npn13G2 collector-emitter voltage against the specification's 1.5 V, and the own row gate_stress, the largest gate-to-channel voltage of the varactors and the coupling devices against the kit's 1.6 V rating for the thin-oxide devices.

## 4. Electrical characteristics

The table below gives every row of the specification and the project's own rows at the three corners. Where a row has several points, their figures are joined by a slash in the order of the Points column. In the Source column, schematic means the IP's blocks from their schematics with the drawn core as signoff extracts it from the layout (capacitance only, fingers merged), and model means the numpy and scipy model with its parameters from block runs at the same corner.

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

## 5. Calibration

The engine runs from the 250 MHz clock. After the synchronised reset it holds the first trial code, 10000, for ten cycles while the oscillators and the combining node start, then decides one bit in two cycles from the MSB: the trial bit is applied on a rising edge, the comparator decides in the next high phase, the engine samples dec on the falling edge and clears the bit if the swing is above the trip. The first decision falls 54 ns after the supply ramp starts, past the 50 ns start-up limit. A change of band or bank restarts the search at 10000 without the hold, because the oscillators keep running. busy is high from reset until the last bit is decided. railed is raised when the search ends at code 0 or 31.

The engine's Icarus testbench checks every code against a plant model, and a reset test fails on any unknown output. The engine passes the kit's OpenROAD flow with sg13g2_stdcell at 250 MHz with no routing violation and no negative slack at the slow and fast Liberty corners with a 5 % derate (section 4, rows flow_setup and flow_hold).

## 6. Typical curves

The plots below are drawn by `analysis/plots.py` (through `make datasheet`) from the run folders of the CI run of 2026-12-21 on f6e4c7a. The tuning curves and the sweep come from the model with the parameters that its bench fitted at each corner in that run. The start-up, spectrum and mismatch plots come from the transistor benches (schematic blocks with the extracted core).

The model's fundamental against vtune, at the 1.30 V swing target, is shown for every band and bank at the three corners. The grey lines are the 21.0 and 27.0 GHz edges of the tuning rows.

![Tuning curves](plots/tuning_model.png)

The model's fourth harmonic against output frequency, 84 to 108 GHz in 0.5 GHz steps, at the swing target and the setting that the fourth bench's frequency plan would choose, is shown at the three corners. The recorded `make sweep` of 2026-12-21 on the tree of f6e4c7a, which reruns the model bench at each corner, gave a value at all 49 points of every corner and no failure. Its least p4 was -21.22 dBm at tt and -22.86 dBm at ss_cold, both at 84 GHz, and -20.38 dBm at ff_hot at 96 GHz. Between about 97.5 and 101.5 GHz the plan takes band 1's larger banks (4 to 7). The fourth bench leaves those banks out, because below 25 GHz band 1 may need more tail current than the DAC gives for the swing target, while the model assumes that the target is reached, so those points rest on the model alone.

![Fourth harmonic against output frequency](plots/p4_sweep_model.png)

The I/Q error during the start from the supply ramp (kick 1, tt) settles within 3 degrees in both bands a few nanoseconds after the kick at 8 ns.

![Start-up I/Q error](plots/startup_iq.png)

The output harmonics at the 96 GHz point at tt, from the fourth bench's measurement at the calibrated code, show the fourth harmonic 29 dB or more above every other harmonic.

![Output spectrum at 96 GHz](plots/spectrum_96ghz.png)

The 2nd and 6th harmonic rejection of the ten fixed-seed mismatch samples at the 96 GHz setting (spurs row) is shown against its 15 dB limit.

![Mismatch samples](plots/mismatch_samples.png)

The drawn core, as `layout/hq_core.py` writes it, is shown below.

![Core layout](hq_core_layout.png)

## 7. Not met

The pending list, copied below from `signoff/pending`, names every row that is not met and every part that is not built.

<!-- pending list: generated by analysis/tables.py from signoff/pending; do not edit -->
Nothing is open.
<!-- end of pending list -->

No locked row is open. The limits below lie outside the locked corners and rows, and are recorded in the design notes.

| Case | Figure | Note |
|---|---|---|
| tuning_low at the crossing of slow MOS, 1.08 V, 27 C and bcs passives | 21.173 GHz against 21.0 GHz, at the calibrated code | crossed corners |
| p4 in band 1 at the crossing of slow MOS, 85 C, 1.08 V and wcs passives (schematic core, an earlier pass) | -34.85 dBm, code 31 railed | crossed corners |
| comparator at 0.70 V common mode at the 1.08 V crossings | 2 of 4 decisions, outside the detector's range of 0.27 to 0.46 V | crossed corners |
| I/Q error of the ten mismatch samples at the 108 GHz setting, code 16 | -5.8 to +4.4 degrees (the iq_phase row holds 3 degrees without mismatch) | mismatch contributions |
| fourth harmonic between about 97.5 and 101.5 GHz | model only, in band 1's larger banks | section 6 |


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
| vdd, vss | supply | 1.08 to 1.32 V | 17 to 45 mW at the calibrated code (section 4) |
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

<!-- results table: generated by analysis/tables.py from no run yet; do not edit -->
<!-- end of results table -->

## 5. Calibration

The engine runs from the 250 MHz clock. After the synchronised reset it holds the first trial code, 10000, for ten cycles while the oscillators and the combining node start, then decides one bit in two cycles from the MSB: the trial bit is applied on a rising edge, the comparator decides in the next high phase, the engine samples dec on the falling edge and clears the bit if the swing is above the trip. The first decision falls 54 ns after the supply ramp starts, past the 50 ns start-up limit. A change of band or bank restarts the search at 10000 without the hold, because the oscillators keep running. busy is high from reset until the last bit is decided. railed is raised when the search ends at code 0 or 31.

The engine's Icarus testbench checks every code against a plant model, and a reset test fails on any unknown output. The engine passes the kit's OpenROAD flow with sg13g2_stdcell at 250 MHz with no routing violation and no negative slack at the slow and fast Liberty corners with a 5 % derate (section 4, rows flow_setup and flow_hold).

## 6. Not met

The items below are open, as `signoff/pending` lists them.

<!-- pending list: generated by analysis/tables.py from signoff/pending; do not edit -->
<!-- end of pending list -->

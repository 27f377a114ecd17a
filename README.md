# hasquad

hasquad is a two-band quadrature LC source on IHP SG13G2 for a rotational-spectroscopy gas sensor. Two npn13G2 oscillators run at 21 to 27 GHz and are locked in quadrature by four zero-biased sg13_lv NMOS coupling transistors. The coupling transistors also act as a passive sub-harmonic mixer, so every harmonic but the 4n-th cancels at their common source node, and the fourth harmonic (84 to 108 GHz) is delivered into a 50 ohm load. An emitter-follower peak detector, a replica follower and a StrongARM comparator let a SystemVerilog engine binary-search the 5-bit tail DAC after every reset and every change of band or bank.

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
 +--v------+ +--v------+ +-v-----------+  det  +---------------+  dec  +--------+
 | hq_tail | | hq_tail | | hq_detector |------>| hq_comparator |------>| hq_cal |
 +--^------+ +--^------+ +-^-----------+  ref  +-------^-------+       +---+----+
    |  vbn      |          |  vtarget                  | clk               |
 +--+-----------+---+      |                                               |
 | hq_bias  <- iref |------+                                               |
 +------------------+                                                      |
    code[4:0] to both tails  <---------------------------------------------+
```

## Results

The table below gives every row of the specification with its figures at the three corners. Every bench simulates the drawn core: hq_core as signoff extracts it from the layout (Magic, capacitance only), with its MOS fingers merged back into the drawn multi-finger devices by `layout/fingers.py`. The IP's tails, bias, detector and comparator are simulated from their schematics. tt is 1.2 V and 27 C, ss_cold is 1.08 V and -20 C with wcs passives and bipolars, and ff_hot is 1.32 V and 85 C with bcs. Every figure comes from the CI run of 2026-12-20 on a fresh clone of commit ba8be42 (`.ci/run`, which calls `make check`), and every row or item not met is listed in `signoff/pending` with its figure.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| tuning_low, GHz | at most 21.0 | 20.053 | 19.859 | 20.332 | tuning |
| tuning_high, GHz | at least 27.0 | 28.817 | 28.578 | 29.015 | tuning |
| p4 at 84 / 96 / 108 GHz, dBm | at least -28 | -23.37 / -26.90 / -20.27 | -25.66 / **-28.20** / -21.76 | -24.03 / -24.39 / -20.02 | fourth |
| iq_phase at 84 / 96 / 108 GHz, deg | at most 3 | 0.430 / 1.114 / 0.648 | 0.660 / 1.490 / 0.859 | 0.347 / 0.635 / 0.452 | fourth |
| vce at 1.32 V, 84 / 108 GHz, V | at most 1.5 | 1.236 / 1.192 | 1.254 / 1.251 | 1.168 / 1.140 | fourth |
| power at 84 / 96 / 108 GHz, mW | at most 46 (tt) | 24.85 / 16.26 / 37.03 | | | fourth |
| spurs, dB | at least 15 | 32.61 worst, 10 of 10 samples met | | | mismatch, 10 fixed seeds at tt |
| swing, % | at most 12 | 5.12 | 0.53 | 2.81 | whole |
| function_tt, dBm | at least -28 | -23.64 | | | whole |
| function, dBm | at least -28 | -23.64 | -22.63 | -21.67 | whole |
| startup from kick 1 / -1, ns | at most 50 | 13.48 / 13.52 | 15.49 / 15.49 | 11.46 / 11.46 | startup, both bands and noise alone |
| code_overlap | at least 0 MHz | not built (model) | | | |
| model_agreement | at most 3 dB | not built (model) | | | |
| phase_noise (stretch) | at most -88 dBc/Hz | not built (model) | | | |
| engine_bench | 0 failures | 0 | | | Icarus |
| engine_reset | 0 unknowns | 0 | | | Icarus |
| flow_routing | 0 violations | 0 | | | OpenROAD, sg13g2_stdcell |
| flow_setup, ns | at least 0 | 0.514 | | | slow and fast Liberty, 5 % derate |
| flow_hold, ns | at least 0 | 0.114 | | | slow and fast Liberty, 5 % derate |

p4 misses its limit at ss_cold and 96 GHz by 0.2 dB. There the search ends at code 7 with 1.166 V of swing, one code under the detector's trip, where the schematic had calibrated code 9 with 1.296 V; the row stands in `signoff/pending`. At 96 GHz band 0 needs only codes 6 to 7, and at ss_cold the search read 1.289 V at code 8 and 1.209 V at code 7, a step of about 7 % in swing.

The project adds three rows of its own, which are held like the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| swing_vtune, % | at most 12 | 7.80 | 9.45 | 6.96 | whole, both vtune limits after each search |
| first_decision, ns | at least 50 | 53.90 | 58.05 | 53.82 | whole |
| tail_settle, % | within 1 | -0.40 | -0.80 | -0.31 | tail_step |

The drawn core is also judged in its own configuration, `signoff/hq_core.toml`, on the same merged extraction. In the same CI run it ended SIGNOFF PASS, with zero DRC errors and an LVS match. Its one row is given below.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| tuning_high, drawn core, GHz | at least 27.0 | 28.817 | 28.578 | 29.015 | hq_core tuning |

The whole bench runs the circuit from a supply ramp with the engine in d_cosim. The engine holds the first trial code for 9 cycles after its synchronised reset, searches band 0, bank 0 with vtune at mid-range at three cycles a bit, and searches again after the change to band 1, bank 1. The calibrated codes and the fundamental at mid-range vtune are listed below.

| Corner | Band 0 code | Band 0 fundamental, GHz | Band 1 code | Band 1 fundamental, GHz |
|---|---|---|---|---|
| tt | 7 | 23.839 | 15 | 27.401 |
| ss_cold | 9 | 23.696 | 21 | 27.061 |
| ff_hot | 7 | 23.903 | 14 | 27.518 |

The fourth bench starts both tanks in quadrature, checks the lock before the first decision, searches the tail code on the comparator's decisions at the engine's timing, and then retunes vtune at the calibrated code to within 0.2 % of the output frequency. The swing target is 1.30 V differential peak, defined once in `benches/include/target.inc`.

The drawn core first showed 4.6 degrees of I/Q error and too little base drive for band 1. The notes on the core layout (sections 4.6 to 4.8) give the causes and fixes: Magic's single-finger devices, three asymmetries of the wiring, and the base wiring against Cc.

## Use

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make sim` | the main job: the whole circuit at typical, with the engine in d_cosim, printing the codes, the swing and the fourth harmonic (33 to 34 minutes a whole job in that CI run, with the machine full; not timed alone on the drawn core) |
| `make check` | the test command: builds everything from source, runs pytest, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Python packages of `requirements.txt` and a few Debian packages, then calls `make check`.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It reads `signoff/hasquad.toml`, which includes the locked limits in `signoff/hasquad.limits.toml`, runs every bench at the typical, slow-cold and fast-hot corners and holds each figure to the specification. `signoff/hq_core.toml` includes `signoff/hq_core.limits.toml` and judges the drawn core. `make layout` builds its layout from `layout/hq_core.py` into `build/gds/`, runs `signoff extract` on it and writes the netlist that both configurations simulate, `build/pex/hq_core.spice`, with `layout/fingers.py`. The command's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every unmet row with its best figure and every part that is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE subcircuits |
| `top/` | the analog top `hasquad`, which the benches include |
| `rtl/` | the calibration engine and its d_cosim wrapper |
| `benches/` | ngspice decks and command benches, with their post-processing |
| `analysis/` | raw-file reader, harmonic and phase extractors |
| `tests/` | pytest tests, the engine's Icarus testbench, and `tests/cases/` with the synthetic raw files and their generator |
| `flow/` | the engine's OpenROAD-flow-scripts configuration |
| `layout/` | the KLayout script that draws the core, the script that merges the extracted MOS fingers, and the script that pictures the layout |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |

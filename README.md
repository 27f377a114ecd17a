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

The table below gives every row of the specification with its figures at the three corners, all on the schematic, with the IP's own tails, bias, detector and comparator in every bench. tt is 1.2 V and 27 C, ss_cold is 1.08 V and -20 C with wcs passives and bipolars, and ff_hot is 1.32 V and 85 C with bcs. Every figure comes from the CI run of 2026-12-20 on a fresh clone of commit 2e8a472 (`.ci/run`, which calls `make check`), and every row or item not met is listed in `signoff/pending` with its figure.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| tuning_low, GHz | at most 21.0 | 19.887 | 19.612 | 20.238 | tuning |
| tuning_high, GHz | at least 27.0 | 28.755 | 28.243 | 28.933 | tuning |
| p4 at 84 / 96 / 108 GHz, dBm | at least -28 | -25.02 / -25.56 / -22.42 | -26.42 / -27.32 / -23.90 | -23.07 / -23.25 / -22.88 | fourth |
| iq_phase at 84 / 96 / 108 GHz, deg | at most 3 | 0.012 / 0.024 / 0.015 | 0.018 / 0.044 / 0.123 | 0.009 / 0.021 / 0.021 | fourth |
| vce at 1.32 V, 84 / 108 GHz, V | at most 1.5 | 1.250 / 1.239 | 1.281 / 1.279 | 1.202 / 1.229 | fourth |
| power at 84 / 96 / 108 GHz, mW | at most 46 (tt) | 26.64 / 20.45 / **46.20** | | | fourth |
| spurs, dB | at least 15 | **-2.51** worst, 2 of 10 samples met | | | mismatch, 10 fixed seeds at tt |
| swing, % | at most 12 | 2.78 | 2.74 | 4.47 | whole |
| function_tt, dBm | at least -28 | -26.22 | | | whole |
| function, dBm | at least -28 | -26.22 | **-28.32** | -23.59 | whole |
| startup from kick 1 / -1, ns | at most 50 | 12.67 / 12.76 | 14.22 / 14.22 | 10.71 / 10.71 | startup |
| code_overlap | at least 0 MHz | not built (model) | | | |
| model_agreement | at most 3 dB | not built (model) | | | |
| phase_noise (stretch) | at most -88 dBc/Hz | not built (model) | | | |
| engine_bench | 0 failures | 0 | | | Icarus |
| engine_reset | 0 unknowns | 0 | | | Icarus |
| flow_routing | 0 violations | 0 | | | OpenROAD, sg13g2_stdcell |
| flow_setup, ns | at least 0 | 0.514 | | | slow and fast Liberty, 5 % derate |
| flow_hold, ns | at least 0 | 0.114 | | | slow and fast Liberty, 5 % derate |

The project adds three rows of its own, which are held like the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| swing_vtune, % | at most 12 | 9.34 | 11.45 | 4.72 | whole, both vtune limits after each search |
| first_decision, ns | at least 50 | 53.90 | 58.05 | 53.82 | whole |
| tail_settle, % | within 1 | -0.40 | -0.80 | -0.31 | tail_step |

The whole bench runs the circuit from a supply ramp with the engine in d_cosim. The engine holds the first trial code for 9 cycles after its synchronised reset, searches band 0, bank 0 with vtune at mid-range at three cycles a bit, and searches again after the change to band 1, bank 1. The calibrated codes and the fundamental at mid-range vtune are listed below.

| Corner | Band 0 code | Band 0 fundamental, GHz | Band 1 code | Band 1 fundamental, GHz |
|---|---|---|---|---|
| tt | 8 | 23.614 | 21 | 26.623 |
| ss_cold | 9 | 23.655 | 30 | 26.480 |
| ff_hot | 9 | 23.464 | 31 (railed) | 26.524 |

The fourth bench starts both tanks in quadrature, checks the lock before the first decision, searches the tail code on the comparator's decisions at the engine's timing, and then retunes vtune at the calibrated code to within 0.2 % of the output frequency. The swing target is 1.30 V differential peak, defined once in `benches/include/target.inc`. The self-biased coupling network sits in the fourth-harmonic null at the plan's 0.90 V.

## Use

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make sim` | the main job: the whole circuit at typical, with the engine in d_cosim, printing the codes, the swing and the fourth harmonic (about 25 CPU-minutes) |
| `make check` | the test command: builds everything from source, runs pytest, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Python packages of `requirements.txt` and a few Debian packages, then calls `make check`.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It reads `signoff/hasquad.toml`, which includes the locked limits in `signoff/hasquad.limits.toml`, runs every bench at the typical, slow-cold and fast-hot corners and holds each figure to the specification. `signoff/hq_core.toml` includes `signoff/hq_core.limits.toml` and judges the drawn core, whose layout `make layout` builds from `layout/hq_core.py` into `build/gds/`. The command's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every unmet row with its best figure and every part that is not built yet.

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
| `layout/` | the KLayout script that draws the core, and the script that pictures it |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |

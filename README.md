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

## Results

The table below gives every row of the specification with its figures at the three corners. Every bench simulates the drawn core: hq_core as signoff extracts it from the layout (Magic, capacitance only), with its MOS fingers merged back into the drawn multi-finger devices by `layout/fingers.py`. The IP's tails, bias, detector and comparator are simulated from their schematics. tt is 1.2 V and 27 C, ss_cold is 1.08 V and -20 C with wcs passives and bipolars, and ff_hot is 1.32 V and 85 C with bcs. Every figure comes from the CI run of 2026-12-21 on a fresh clone of commit baf3903 (`.ci/run`, which calls `make check`). That run met every row that it measured and ended SIGNOFF FAIL only because `signoff/pending` still held the p4 row, under which nothing failed. The CI run on a fresh clone of 63b1f74, with that row removed, gave the same figures to every printed digit and ended SIGNOFF OPEN on the two model rows, which are pending. Every row or item not met or not built is listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| tuning_low, GHz | at most 21.0 | 20.051 | 19.861 | 20.328 | tuning |
| tuning_high, GHz | at least 27.0 | 28.806 | 28.563 | 29.011 | tuning |
| p4 at 84 / 96 / 108 GHz, dBm | at least -28 | -23.22 / -26.89 / -21.52 | -25.48 / -27.80 / -21.57 | -23.92 / -24.34 / -19.90 | fourth |
| iq_phase at 84 / 96 / 108 GHz, deg | at most 3 | 0.424 / 1.107 / 0.713 | 0.647 / 1.461 / 0.856 | 0.335 / 0.629 / 0.445 | fourth |
| vce at 1.32 V, 84 / 108 GHz, V | at most 1.5 | 1.240 / 1.196 | 1.218 / 1.255 | 1.174 / 1.143 | fourth |
| power at 84 / 96 / 108 GHz, mW | at most 46 (tt) | 24.82 / 16.23 / 34.98 | | | fourth |
| spurs, dB | at least 15 | 36.01 worst, 10 of 10 samples met | | | mismatch, 10 fixed seeds at tt |
| swing, band 0 / 1, % | at most 12 | 4.67 / 1.89 | 5.56 / 1.09 | 2.32 / 1.04 | whole |
| function_tt, band 0 / 1, dBm | at least -28 | -23.52 / -19.71 | | | whole |
| function, band 0 / 1, dBm | at least -28 | -23.52 / -19.71 | -25.62 / -22.38 | -21.60 / -19.91 | whole |
| startup from kick 1 / -1, ns | at most 50 | 13.34 / 13.34 | 15.25 / 15.25 | 11.59 / 11.59 | startup, both bands, and noise alone in band 1 |
| code_overlap | at least 0 MHz | not built (model) | | | |
| model_agreement | at most 3 dB | not built (model) | | | |
| phase_noise (stretch) | at most -88 dBc/Hz | not built (model) | | | |
| engine_bench | 0 failures | 0 | | | Icarus |
| engine_reset | 0 unknowns | 0 | | | Icarus |
| flow_routing | 0 violations | 0 | | | OpenROAD, sg13g2_stdcell |
| flow_setup, ns | at least 0 | 0.521 | | | slow and fast Liberty, 5 % derate |
| flow_hold, ns | at least 0 | 0.117 | | | slow and fast Liberty, 5 % derate |

p4 holds its limit at 96 GHz by only 0.2 dB at ss_cold. Band 0 calibrates there at code 7 with 1.175 V of swing, 9.6 % under the 1.30 V target, because near code 7 one code moves the swing by about 7 %. At 1.32 V with ss_cold's models, which no locked row judges, 84 GHz calibrated to code 7 with 1.111 V and gave -34.45 dBm.

The project adds four rows of its own, which are held like the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| swing_vtune, band 0 / 1, % | at most 12 | 5.30 / 10.73 | 7.83 / 8.13 | 4.04 / 7.37 | whole, mid-range and both vtune limits after the search |
| first_decision, ns | at least 50 | 53.85 | 53.96 | 53.78 | whole, both bands |
| detector_step, % | at most 0.5 | 0.328 | 0.412 | 0.358 | detector_step |
| tail_settle, % | within 1 | -0.40 | -0.79 | -0.31 | tail_step |

The drawn core is also judged in its own configuration, `signoff/hq_core.toml`, on the same merged extraction. In the same CI run it ended SIGNOFF PASS, with zero DRC errors and an LVS match. Its one row is given below.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| tuning_high, drawn core, GHz | at least 27.0 | 28.806 | 28.563 | 29.011 | hq_core tuning |

The whole bench runs the circuit from a supply ramp with the engine in d_cosim, one job a band. The engine holds the first trial code for 10 cycles after its synchronised reset and then takes two cycles a bit. The band 0 job searches band 0, bank 0 with vtune at mid-range. The band 1 job changes to band 1, bank 1 at 54.5 ns, while the band 0 search runs, so the engine restarts and searches band 1. Each job then visits mid-range, the lowest and the highest vtune. The calibrated codes and the fundamental at mid-range vtune are listed below.

| Corner | Band 0 code | Band 0 fundamental, GHz | Band 1 code | Band 1 fundamental, GHz |
|---|---|---|---|---|
| tt | 7 | 23.840 | 16 | 27.373 |
| ss_cold | 8 | 23.717 | 20 | 27.090 |
| ff_hot | 7 | 23.904 | 14 | 27.521 |

The fourth bench starts both tanks in quadrature, checks the lock before the first decision, searches the tail code on the comparator's decisions at the engine's own timing, each trial code applied on a rising clock edge, and then retunes vtune at the calibrated code to within 0.2 % of the output frequency. The swing target is 1.30 V differential peak, defined once in `benches/include/target.inc`. The detector settles within one clock cycle of a search step (own row detector_step and the note on the engine's bit cycles).

The drawn core first showed 4.6 degrees of I/Q error and too little base drive for band 1. The notes on the core layout (sections 4.6 to 4.8) give the causes and fixes: Magic's single-finger devices, three asymmetries of the wiring, and the base wiring against Cc.

## Use

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make sim` | the main job: the whole circuit at typical, one job a band side by side, with the engine in d_cosim, printing the codes, the swing and the fourth harmonic (19.2 and 29.7 minutes on this project's 8-core machine with 8 jobs running; not timed on an idle machine) |
| `make check` | the test command: builds everything from source, runs pytest, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Python packages of `requirements.txt` and a few Debian packages, then calls `make check`. On a fresh clone of 63b1f74 it took 48.0 minutes with 8 jobs at a time and 376 CPU-minutes in all; the note on the run budget gives every job's time.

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

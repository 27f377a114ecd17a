# hasquad

hasquad is a two-band quadrature LC source on IHP SG13G2 for a rotational-spectroscopy gas sensor. Two npn13G2 oscillators run at 21 to 27 GHz and are locked in quadrature by four zero-biased sg13_lv NMOS coupling transistors. The coupling transistors also act as a passive sub-harmonic mixer, so every harmonic but the 4n-th cancels at their common source node, and the fourth harmonic (84 to 108 GHz) is delivered into a 50 ohm load. An emitter-follower peak detector, a replica follower and a StrongARM comparator let a SystemVerilog engine binary-search the 5-bit tail DAC after every reset and every change of band or bank.

```
    vtune  band  bank[2:0]
      |     |     |
 +----v-----v-----v-----------------+  ends, collector taps,  +-------------+
 | hq_core                          |  switch taps, centre    | hq_inductor |
 |  oscillator I     oscillator Q   |<----------------------->|   x2        |
 |  coupling network, Cout ---------+-----> out (50 ohm load)  +-------------+
 |                                  |<------>  hq_source_inductor x4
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

The table below gives every row of the specification with the figure measured at the typical corner (tt, 1.2 V, 27 C) on the schematic, with the IP's own tails and bias in every bench. Each figure names the run that made it. Runs named `signoff sim` were made on 2026-12-19 with `signoff sim signoff/hasquad.toml BENCH --corner tt`; rows marked CI come from the `signoff run` of `make check` on a fresh clone of the same sources. Figures at ss_cold and ff_hot are printed by every CI run, and every row or item not met at any corner is listed in `signoff/pending` with its figure.

| Row | Limit | Value at tt | Source | Run |
|---|---|---|---|---|
| tuning_low | at most 21.0 GHz | 19.906 GHz | schematic | `signoff sim` tuning |
| tuning_high | at least 27.0 GHz | 28.797 GHz | schematic | `signoff sim` tuning |
| p4 | at least -28 dBm | -25.02 / -25.16 / -22.15 dBm at 84 / 96 / 108 GHz | schematic | `signoff sim` fourth |
| iq_phase | at most 3 deg | 0.008 / 0.023 / 0.021 deg | schematic | `signoff sim` fourth |
| vce (1.32 V) | at most 1.5 V | 1.252 / 1.229 V at 84 / 108 GHz | schematic | `signoff sim` fourth |
| power | at most 46 mW | 26.54 / 20.37 / **46.09** mW (108 GHz unmet) | schematic | `signoff sim` fourth |
| spurs | at least 15 dB | **-2.09 dB** worst of 10 samples, 2 of 10 met | schematic, 10 mismatch samples | CI |
| swing | at most 12 % | **no figure**: the whole bench ran past its 90-minute limit | schematic, whole circuit with the engine | CI |
| function_tt | at least -28 dBm | **no figure**: the whole bench ran past its 90-minute limit | schematic, whole circuit with the engine | CI |
| function | at least -28 dBm | **no figure** at any corner, as for function_tt | schematic | CI |
| startup | at most 50 ns | 13.05 ns from kick 1 and from kick -1 | schematic | `signoff sim` startup, CI |
| code_overlap | at least 0 MHz | not built (model) | | |
| model_agreement | at most 3 dB | not built (model) | | |
| phase_noise (stretch) | at most -88 dBc/Hz | not built (model) | | |
| engine_bench | 0 failures | 0 | Icarus | CI |
| engine_reset | 0 unknowns | 0 | Icarus | CI |
| flow_routing | 0 violations | 0 | OpenROAD, sg13g2_stdcell | CI |
| flow_setup | at least 0 ns | 0.503 ns | slow and fast Liberty, 5 % derate | CI |
| flow_hold | at least 0 ns | 0.116 ns | slow and fast Liberty, 5 % derate | CI |

The CI run on a fresh clone printed the figures below at the extreme corners (schematic). ss_cold is 1.08 V, -20 C with wcs passives and bipolars, ff_hot is 1.32 V, 85 C with bcs.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| tuning_low, GHz | 19.906 | 19.629 | 20.261 |
| tuning_high, GHz | 28.798 | 28.285 | 28.976 |
| p4 at 84 / 96 / 108 GHz, dBm | -25.02 / -25.16 / -22.15 | -27.45 / -26.83 / **-30.75** | -23.11 / -23.13 / -22.74 |
| iq_phase at 84 / 96 / 108 GHz, deg | 0.008 / 0.023 / 0.021 | 0.017 / 0.055 / **75.98** | 0.005 / 0.019 / 0.006 |
| vce at 1.32 V, 84 / 108 GHz, V | 1.252 / 1.229 | 1.291 / 1.283 | 1.199 / 1.231 |
| startup from kick 1 / -1, ns | 13.05 / 13.05 | 14.25 / 14.20 | 10.99 / 10.95 |
| tail_settle, % | -0.38 | -0.70 | -0.30 |

The project adds three rows of its own, which are held like the specification's.

| Row | Limit | Value | Source | Run |
|---|---|---|---|---|
| swing_vtune | at most 12 % | **no figure**: the whole bench timed out | schematic, both vtune limits after each search | CI |
| first_decision | at least 50 ns | **no figure**: the whole bench timed out | schematic, whole circuit | CI |
| tail_settle | within 1 % | -0.38 % (-0.70 % at ss_cold) | schematic | `signoff sim` tail_step, CI |

The whole bench (supply ramp, reset, the engine's 16-cycle wait, a search in band 0, a band change and a search in band 1, 277.5 ns) was stopped by its 90-minute limit at every corner, so the whole-circuit rows have no figure yet and stand in the pending list. The fourth bench, which searches the code on the comparator's own decisions, gives the fourth harmonic at the calibrated code. The fourth bench tunes to fout/4 at a nominal code, and the code search then moves the frequency by up to 1.2 % (fout_actual of 84.16, 97.18 and 107.77 GHz at tt). The swing target is 1.30 V differential peak, not the plan's 0.90 V, because the self-biased coupling network sits in the fourth-harmonic null at 0.90 V.

## Use

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make sim` | the main job: the whole circuit at typical, with the engine in d_cosim, printing the codes, the swing and the fourth harmonic |
| `make check` | the test command: builds everything from source, runs pytest, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Python packages of `requirements.txt` and a few Debian packages, then calls `make check`.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is not part of this repository. It reads `signoff/hasquad.toml`, which includes the locked limits in `signoff/hasquad.limits.toml`, runs every bench at the typical, slow-cold and fast-hot corners and holds each figure to the specification. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every unmet row with its best figure and every part that is not built yet.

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
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |

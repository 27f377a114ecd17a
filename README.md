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

RESULTS_TABLE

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

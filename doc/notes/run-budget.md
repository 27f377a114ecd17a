# Run budget

The CI run of 2026-12-21 on a fresh clone of commit def800b (`.ci/run` with an empty HOME, 8 cores) took 39.9 minutes of wall time (2391 s) with its package installs, on the five corners of the lock. hasquad's spec check took 1927 s and its faults check 435 s; hq_core's spec check ran beside it in 287 s. The table below gives every job of both configurations. Each job is one ngspice thread, so its wall time, read from the first and last files of its run folder, is close to its CPU time. Eight jobs ran at once for most of the run.

| Bench | Corners | Jobs | Simulated time a job | Minutes a job | CPU-minutes | Time-out, minutes |
|---|---|---|---|---|---|---|
| whole, band 0 | 3 | 3 | 101 ns | 11.7 to 13.1 | 37.0 | 130 |
| whole, band 1 | 3 | 3 | 101 ns | 12.3 to 13.6 | 38.2 | 130 |
| startup | 4 | 8 | 2 or 3 x 22 ns | 2.6 to 6.6 | 33.9 | 45 |
| fourth | 4 | 28 | about 35 to 40 ns | 2.4 to 5.9 | 108.4 | 55 |
| mismatch | tt | 10 | 6 ns | 0.6 to 1.0 | 7.8 | 30 |
| tuning | 5 | 5 | scouts at 2 ps, 2.5 ns at 0.5 ps an edge | 1.0 to 2.5 | 8.4 | 30 |
| model | 5 | 5 | AC, .noise, DC sweeps and about 20 short transients | 3.1 to 3.6 | 16.2 | 20 |
| detector_step | 5 | 5 | 54 ns, no oscillator | 0.8 to 1.0 | 4.4 | 30 |
| tail_step | 5 | 5 | 144 ns, no oscillator | 0.2 to 0.3 | 1.2 | 30 |
| engine | none | 1 | Icarus | under 0.1 | 0.0 | 30 |
| flow | none | 1 | OpenROAD | 2.3 | 2.3 | 30 |
| hq_core tuning | 4 | 4 | as tuning | 3.5 to 4.7 | 16.6 | 30 |
| faults: detector_step, model, tuning, engine | as their rows | 16 | as above | 0.7 to 2.9 | 22.7 | as above |

That is 274 CPU-minutes for the benches of both configurations and 23 for the faults, about 297 in all, within the 350 CPU-minutes of the budget. The longest job took 13.6 minutes (whole, band 1, ff_hot), under 20 CPU-minutes and about a tenth of its time-out, and every job finished within a quarter of its time-out. The whole rows run at three corners only, as the lock asks, and ss_cold_bcs runs only the block benches, tuning and the model. The fourth bench's 28 jobs are its three points, the two 1.32 V points and the handover in both bands at four corners; at ff_hot the 1.32 V jobs repeat the corner's own supply.

The run of 40a9b5f before it, with the same benches but for the tuning search, the fourth bench's choice of setting, the start-up deck's band 0 bank and the second inductor fault entry, took 43.2 minutes (2593 s) on the same machine with 8 jobs at a time.

The whole band 1 job simulates 101 ns in place of 122.5 ns, because it now changes band during the engine's start-up hold instead of during the band 0 search. In the CI run of f6e4c7a, on three corners, the band 1 jobs took 20.0 to 22.6 minutes; here they took 12.3 to 13.6.

## The fourth bench on trial runs

The fourth bench now decides each trial code in a 6 ns run of its own (note on the fourth bench's trial runs). It was run with `signoff sim` at tt, ss_cold and ff_hot for 84, 96 and 108 GHz and at ss_hot for 96 GHz, two jobs at a time with other work on the machine (load average 4 to 7), which is 20 jobs with the 1.32 V ones. They simulated 34.7 to 39.6 ns and took 3.0 to 5.4 minutes each, 3.6 CPU-minutes on average. The bench of f043e8b, run the same way on the same netlists, took 5.4 CPU-minutes a job at tt and 96 GHz (55.1 ns) and 7.9 at ss_cold and 108 GHz, against 3.1 and 5.1 now. A job costs 0.57 to 0.64 of what it did, and the 15 CI jobs of three corners took 56 minutes in all in these runs, against 119.2 CPU-minutes in the CI run of f6e4c7a, where eight jobs ran at once. CI itself has not been run on the new bench.

The generator of its curve table, `make fourth-plan`, is outside CI. It took 5.5 minutes and 10.6 CPU-minutes with two ngspice at a time.

## The run of baf3903

The CI run of 2026-12-21 on a fresh clone of commit baf3903 (`.ci/run` with an empty HOME, 8 cores) took 48.9 minutes of wall time (2934 s) with its package installs. It simulated every row and ended SIGNOFF FAIL on one item only: the pending row of p4, under which nothing failed any more, so the row had to go. hq_core ended SIGNOFF PASS. The table below gives every job of `signoff/hasquad.toml` in that run. Each job is one ngspice thread, so its wall time, read from the first and last files of its run folder, is close to its CPU time. The machine ran 8 such jobs at once from the start to 44 minutes in (load average 8.0 to 8.8 where sampled), plus the three jobs of `signoff/hq_core.toml` in the first 3 minutes.

| Bench | Jobs | Simulated time a job | Minutes a job | CPU-minutes | Time-out, minutes |
|---|---|---|---|---|---|
| whole, band 0 | 3 | 101 ns | 20.0 to 22.9 | 63.2 | 70 |
| whole, band 1 | 3 | 122.5 ns | 27.2 to 31.4 | 88.3 | 70 |
| startup, kick 1 | 3 | 3 x 22 ns | 10.0 to 10.6 | 30.6 | 45 |
| startup, kick -1 | 3 | 2 x 22 ns | 6.5 to 7.5 | 21.3 | 45 |
| fourth | 15 | 47 to 53 ns | 7.4 to 11.1 | 141.3 | 40 |
| mismatch | 10 (tt) | 6 ns | 0.6 to 1.1 | 8.0 | 30 |
| tuning | 3 | 2 x 4 ns | 1.4 to 1.9 | 5.1 | 30 |
| detector_step | 3 | 54 ns, no oscillator | 1.3 to 1.9 | 4.8 | 30 |
| tail_step | 3 | 144 ns, no oscillator | 0.4 to 0.5 | 1.4 | 30 |
| engine | 1 | Icarus | under 0.1 | 0.0 | 30 |
| flow | 1 | OpenROAD | 4.7 | 4.7 | 30 |
| hq_core tuning | 3 | 2 x 4 ns | 2.4 to 3.2 | 8.5 | 30 |

That is 377 CPU-minutes in all. The next CI run, on a fresh clone of 63b1f74 (the same benches, the p4 pending row removed and the whole time-out at 70 minutes), took 48.0 minutes (2879 s) and 376 CPU-minutes, exit 0. It gave the same figures to every printed digit and ended SIGNOFF OPEN on the two model rows alone, with hq_core at SIGNOFF PASS. Its jobs took 18.7 to 30.1 minutes (whole), 6.5 to 10.5 (startup) and 7.6 to 12.2 (fourth). signoff runs the fourth bench's two 1.32 V points at ff_hot as jobs of their own, although ff_hot's supply is 1.32 V already, so 15 fourth jobs ran where 13 are distinct.

## Machine speed

This machine is slower than the one on which the earlier CI runs landed. The same 6 ns mismatch deck (the first tails, Sparse 1.3) took 86 s here with 9 jobs running, against 0.7 to 0.9 minutes a job in the CI run on ba8be42, about 1.8 times longer. Scaled by that factor, the run above would take about 27 minutes and 210 CPU-minutes there, and its longest job about 17 minutes. On this machine CI misses its 40-minute aim by 9 minutes, and the band 1 whole jobs run 27 to 31 minutes, over the 20 CPU-minutes aimed for a job.

## Where the time went

The whole circuit runs one job a band. The band 0 job ramps the supply, holds the first trial for the engine's ten cycles, searches band 0 at two cycles a bit and visits three vtune levels. The band 1 job changes band and bank at 54.5 ns, so the engine restarts, and then searches band 1. Each ends 10.5 ns after its visits start (90.5 ns and 112 ns), 2 ns or more after the slowest search ended in this run (85.6 ns in band 0, 109.7 ns in band 1 at ss_cold, where the engine saw band and bank on different edges and restarted twice).

These changes cut the cost a nanosecond or the nanoseconds simulated:

| Change | Effect, measured here |
|---|---|
| KLU in place of Sparse 1.3 | the same time points, 11 % less time on the tuning deck (factor time from 16.8 s to 4.8 s) |
| one bit switch for both tail DACs | 40 fewer PSP instances, which take about 60 % of the time; the mismatch deck ran in 58 s against 67 s with KLU on both |
| no kit buffers on the engine's inputs and status outputs | 32 fewer PSP instances in the whole deck; the bench's own buffers still drive clk, rst_n, band and bank, and dec keeps its buffer as the comparator's load |
| two cycles a bit and a ten-cycle hold | 20 ns less for each search, first decision still at 53.8 to 54.0 ns |
| start-up records of 22 ns, start from noise once a corner | 110 ns a corner against 216 ns |
| `chgtol=1e-13` in the start-up deck | a band 1 start at ss_cold in 151 s against 185 s, lock 0.03 ns later |
| the fourth bench's tune and retune runs of 1.2 ns | 47 to 53 ns a job against 51.5 to 66.5 ns, on the engine's own timing |

The settings that did not help are worth keeping. `chgtol=1e-13` changes nothing once the tanks swing steadily, where the 1 ps step limit and the trapezoidal error set the step (the mismatch deck gave the same raw file), and it moved tuning_low by -0.06 % on the tuning deck, so it stays in the start-up deck only. A 1.5 ps or 2 ps step ran the mismatch deck only 6 to 9 % faster and moved p2 by 17 to 22 dB. PSP evaluation and its pow and exp calls take about 60 % of a whole job (perf on a running job), so the count of MOS instances sets the cost a nanosecond.

## make sim

`make sim` runs both whole jobs at tt side by side. On the working tree of the band plan (band 0 then at half of band 1's full scale, the band 1 job already changing band during the hold), it took 10.0 minutes of wall time and 18.2 CPU-minutes on this machine with about five other jobs running (`signoff sim signoff/hasquad.toml whole --corner tt`). In the CI run of def800b the same two jobs took 12.2 and 12.3 minutes with 8 jobs running. It has not been timed on an idle machine. Before, in a run with 8 jobs running on the tree of cd4060e, they took 19.2 and 29.7 minutes.

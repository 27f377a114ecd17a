# Run budget

The table below gives every job of the CI run of 2026-12-20 on a fresh clone of commit 2e8a472 (`.ci/run` with an empty HOME, 8 cores). Each job is one ngspice thread, so its wall time is close to its CPU time. The times were read from the first and last files of each run folder.

| Bench | Jobs in CI | Simulated time a job | Minutes a job |
|---|---|---|---|
| tuning | 3 | 2 x 4 ns | 1.2 to 1.3 |
| fourth | 15 | 2 ns tuning runs, a 62 ns search, 3.5 ns measurement runs | 6.5 to 11.2 |
| mismatch | 10 (tt) | 6 ns | 0.5 to 0.8 |
| startup | 6 | 60 ns | 6.7 to 7.5 |
| whole | 3 | 203.5 ns with the engine in d_cosim | 27.1 (tt), 31.6 (ss_cold), 25.5 (ff_hot) |
| tail_step | 3 | 144 ns, no oscillator | 0.5 |
| engine | 1 | Icarus | under 0.1 |
| flow | 1 | OpenROAD | 2.8 |
| hq_core tuning | 3 | 2 x 4 ns | 0.8 to 0.9 |

The run took 42.6 minutes of wall time and 267 CPU-minutes, with 41.4 minutes in the spec check of `signoff/hasquad.toml`. signoff started the whole jobs 9.5 minutes in, after the first fourth jobs, so they set the wall time. The block benches with no row (coupling_cell, core_osc, detector, comparator, cosim_demo) are not run by `signoff run`.

Alone at tt, with `signoff sim signoff/hasquad.toml whole --corner tt`, the whole bench took 25.0 CPU-minutes on the 200.5 ns schedule that preceded the present one, inside its budget of 45. `make sim` runs that job.

The settings behind these times are in the note on the whole bench's time-out: `reltol=1e-3` with a 1 ps step in every bench, `xtrtol=7` in the deck with the engine, and the engine's 9-cycle hold and three cycles a bit.

## CI run on 49f2c9a

The CI run of 2026-12-20 on a fresh clone of commit 49f2c9a (`.ci/run` with an empty HOME, 8 cores) took 58.6 minutes of wall time and 355 CPU-minutes, and ended with a failure (see below). For its first 9 minutes a whole job of a design run outside CI was still running on the same machine. The job times, read the same way, are given below.

| Bench | Jobs in CI | Minutes a job |
|---|---|---|
| tuning | 3 | 1.1 to 1.3 |
| fourth | 15 | 0.5 (the stopped ff_hot 96 GHz job) to 13.8 |
| mismatch | 10 (tt) | 0.6 to 0.8 |
| startup | 6 | 17.3 to 20.0 |
| whole | 3 | 40.2 to 45.4 |
| tail_step | 3 | 0.4 to 0.6 |
| engine | 1 | under 0.1 |
| flow | 1 | 2.7 |
| hq_core tuning, extracted | 3 | 1.7 to 1.8 |

The start-up bench now runs three starts a job (band 1, band 0 and noise alone), so its jobs take about three times as long as before. The whole jobs ran 40 to 45 minutes against 25 to 32 before, with the machine full for the whole run. The run took 58.6 minutes, under 60, but the fourth job at ff_hot and 96 GHz stopped after half a minute, and a run in which that job completes may take longer.

## CI run on ba8be42, drawn core

From this commit every bench simulates the drawn core, extracted with its MOS fingers merged (note on the core layout, section 4.6), and the start-up bench records 36 ns a start instead of 52 ns. The CI run of 2026-12-20 on a fresh clone of commit ba8be42 (`.ci/run` with an empty HOME, 8 cores) took 57.9 minutes of wall time (3471 s) and exited 0. The two configurations ran side by side. The job times, read the same way as above, are given below.

| Bench | Jobs in CI | Minutes a job | Start of the first job, min |
|---|---|---|---|
| tuning | 3 | 2.3 to 2.9 | 0.4 |
| fourth | 13, and 2 folders of points that signoff merged with ff_hot's own | 8.7 to 15.3 | 0.4 |
| mismatch | 10 (tt) | 0.7 to 0.9 | 12.1 |
| whole | 3 | 33.1 to 34.1 | 14.7 |
| startup | 6 | 12.2 to 17.1 | 28.5 |
| tail_step | 3 | 0.4 to 0.5 | 44.5 |
| engine | 1 | under 0.1 | 42.2 |
| flow | 1 | 2.7 | 42.2 |

signoff starts the jobs in the order of the rows, so the start-up jobs, whose row comes last of the transistor rows, begin about 28 minutes in; the last of them ended at 57.9 minutes. The run before it, on aa05fa5 with 52 ns start-up records, was stopped after 54 minutes with its last start-up jobs still running: two of its whole jobs had taken about 40 minutes and the third was still running, against the 45-minute time-out of that commit, and its first start-up job had taken about 26 minutes, against the default of 30. The time-outs are now 60 minutes for the whole bench and 45 for the start-up bench.

# Run budget

The times below are wall times of single jobs in `signoff sim` runs at tt in this session, with seven or eight jobs sharing the 8 cores, one ngspice thread each. ngspice takes about 0.5 ps steps on the tanks at the swing target, and about 0.15 ps while a tank is driven well past it.

| Bench | Jobs in CI | Simulated time a job | Wall minutes a job (tt) |
|---|---|---|---|
| tuning | 3 | 2 x 4 ns | 4 |
| fourth | 15 | 3 x 3 ns of tuning, 47 ns of search and window | 8 to 9 |
| startup | 6 | 60 ns | 11 |
| mismatch | 10 (at tt) | 6 ns | about 2 |
| whole | 3 | 277.5 ns | stopped at the 90-minute limit at every corner |
| engine | 1 | Icarus | under 1 |
| flow | 1 | OpenROAD | 2 |

The fourth bench decides a bit after two clock cycles instead of the engine's four, and holds the first trial for one cycle, to keep its fifteen jobs near 9 minutes each. The whole bench runs the engine at its own timing.

The CI run of 2026-12-20 on a fresh clone took 105 minutes of wall time, 6298 s in the spec check. The whole bench was the long pole: its three jobs started about 14 minutes in and were stopped by their 90-minute limit with no figure. That is over the 45 minutes at which the windows and searches must be shortened. The whole bench must be cut to about a third of its cost. The tanks sit well above the swing target during the 16-cycle wait at the first trial code, where ngspice takes 0.15 ps steps, so a lower start-up code and a whole bench split into a job for each band (with the restart on a band change kept in the engine testbench) are the next steps.

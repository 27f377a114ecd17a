# Run budget

The times below are wall times of single jobs in `signoff sim` runs at tt in this session, with seven or eight jobs sharing the 8 cores, one ngspice thread each. ngspice takes about 0.5 ps steps on the tanks at the swing target, and about 0.15 ps while a tank is driven well past it.

| Bench | Jobs in CI | Simulated time a job | Wall minutes a job (tt) |
|---|---|---|---|
| tuning | 3 | 2 x 4 ns | 4 |
| fourth | 15 | 3 x 3 ns of tuning, 47 ns of search and window | 8 to 9 |
| startup | 6 | 60 ns | 11 |
| mismatch | 30 (10 samples at each corner) | 6 ns | not yet measured |
| whole | 3 | 277.5 ns | not yet measured |
| engine | 1 | Icarus | under 1 |
| flow | 1 | OpenROAD | 2 |

The fourth bench decides a bit after two clock cycles instead of the engine's four, and holds the first trial for one cycle, to keep its fifteen jobs near 9 minutes each. The whole bench runs the engine at its own timing.

The wall time of a whole CI run is not yet recorded.

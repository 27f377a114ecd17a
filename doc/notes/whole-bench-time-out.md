# Whole bench ran past its time limit

In the CI run of 2026-12-20 on a fresh clone, the whole bench (supply ramp, reset, the engine's 16-cycle wait at code 10000, a search in band 0, a change to band 1 and a second search, 277.5 ns with the engine in d_cosim) was stopped at 90 minutes at tt, ss_cold and ff_hot, with no figure. The swing, function_tt, function, swing_vtune and first_decision rows have no figure and stand in the pending list.

The cause is the step size. At code 10000 the tanks swing about 1.52 V differential peak at tt, well above the 1.30 V target, and ngspice then takes about 0.15 ps steps, against about 0.5 ps at the target. The wait alone is 72 ns of that.

The fix is not made yet. A lower start-up code that still starts both oscillators at ss_cold, and one job for each band, would bring each job to about a third of the cost.

# Whole bench ran past its time limit

In the CI run of 2026-12-20 on a fresh clone, the whole bench (supply ramp, reset, the engine's 16-cycle wait at code 10000, a search in band 0, a change to band 1 and a second search, 277.5 ns with the engine in d_cosim) was stopped at 90 minutes at tt, ss_cold and ff_hot, with no figure. The swing, function_tt, function, swing_vtune and first_decision rows had no figure.

Cause. Three things added up. The deck ran at `reltol=1e-4` with a 0.5 ps step, while the mismatch deck showed that `reltol=1e-3` with a 1 ps step moves p2 and p4 by less than 0.1 dB. ngspice cuts `trtol` from 7 to 1 in any deck with XSPICE devices (its log says "Reducing trtol to 1 for xspice 'A' devices"), so the d_cosim engine alone made the trapezoidal steps up to the square root of 7 (2.6) times shorter than in the benches without it, and a `trtol` option in the deck is overridden. The schedule also held the first trial for 16 cycles and gave each bit four.

Fix. Every bench now runs at `reltol=1e-3` with a 1 ps step, set once in the configuration's options. The whole deck sets `xtrtol=7`, the control variable that ngspice reads instead of `trtol` for such decks, so its step control is the same as elsewhere. Two copies of the first 30 ns of the whole deck at tt, run side by side by hand, showed the gain. With `xtrtol` set the run took 161 CPU-seconds, while the copy with `trtol` at 1 had then reached only 20 ns. The engine holds for 9 cycles and takes 3 a bit (note on the engine's bit cycles), and the vtune visits last 3.5 ns, so the deck simulates 203.5 ns. The times of every job are in the run budget note.

# Fourth bench spent most of each job on the engine's timing

The fourth bench played the engine's binary search in one long ngspice run, with the tail code altered at the clock edges where the engine would change it. That run lasted 43 ns, first decision at 6 ns and 8 ns a bit, and a job simulated 52 to 58 ns in all. Run on this machine from the tree of f043e8b, the search run took 227 of the 324 seconds of the tt job at 96 GHz and 376 of the 504 seconds at ss_cold and 108 GHz. The bench's tuning also relied on a curve table typed in before band 0's full scale followed the band, and it left out band 1, banks 4 to 7.

## 1. Trial runs

Each trial code now runs on its own from the quadrature kicks, as the neighbour runs already did. The code is set from the start, the clock of `io.inc` gets its first rising edge at the evaluation time, and the run stops at the falling edge that follows, where `dec` is read. The table below sets the trial run against the engine. SETTLE_CYCLES is read from `rtl/hq_cal.sv`.

| Step | Engine, from the edge that applies a trial | Trial run, from its start |
|---|---|---|
| trial code applied | 0 | 0 (kicks at 50 ps and a quarter period later) |
| swing settled | under 2 ns after a code step | lock held from 2 ns, checked on the first trial |
| comparator evaluates | SETTLE_CYCLES x 4 ns = 4 ns | first rising edge, 4 ns |
| `dec` read | falling edge, 6 ns | falling edge, 6 ns, end of the run |

The engine's rule is kept: a trial sets the next bit down from the MSB, and the bit is kept where `dec` is low. A level of `dec` between a quarter and three quarters of VDD at the read fails the job, as does a record that ends before it. The first trial must hold lock, every four-period window from 2 ns to the evaluation within 3 degrees and with Q over I between 0.95 and 1.05, so the detector has at least the 2 ns after lock that the engine leaves it after a code step has settled.

Each trial run also gives its swing over 2.0 to 2.5 ns, the window of the neighbour runs, and its frequency over its last 0.5 ns. The trial one code above the searched code is always run, and the one below it whenever the searched code is odd and above 1, so at most one neighbour needs a run of its own. That run is made at the search's vtune, where the trials were read. The searched code's own trial gives the frequency that starts the retune. The measurement run at the retuned vtune gives p4 and every other figure as before.

In a trial run the detector charges from below. At tt and 96 GHz, code 16, det minus ref was 13.31 mV at 2.5 ns, 14.64 mV at the 4 ns edge and 14.85 mV at 6 ns, so its residue at the decision is about 0.2 mV.

## 2. Codes against the old bench

The new bench was run with `signoff sim signoff/hasquad.toml fourth --corner C --at fout_ghz=F` (schematic blocks with the extracted core, two jobs at a time). The old bench is f043e8b's, run on this machine on the same netlists. At tt, 96 GHz and at ss_cold, 108 GHz, ff_hot, 96 GHz and ff_hot, 108 GHz it gave the p4 and swing error of the CI run of f6e4c7a to every printed digit, and there its codes were 14, 22, 14 and 15. The note on band 0 on fine codes lists 21, 13 and 14 for the last three, from runs with the earlier detector offset. At the other five points the old codes are that note's, whose p4 agrees with the CI run's, and they were not rerun. The old p4 and swing error are the CI run's. The swing error is the magnitude that the bench prints.

| Corner | fout, GHz | Old code | New code | Old p4, dBm | New p4, dBm | Old swing error, % | New swing error, % | New rail margin |
|---|---|---|---|---|---|---|---|---|
| tt | 84 | 20 | 20 | -22.429 | -22.437 | 0.539 | 0.546 | 11 |
| tt | 96 | 14 | 15 | -22.185 | -20.824 | 1.985 | 1.276 | 15 |
| tt | 108 | 16 | 16 | -20.108 | -20.112 | 0.543 | 0.498 | 15 |
| ss_cold | 84 | 25 | 25 | -22.682 | -22.546 | 0.76 | 0.999 | 6 |
| ss_cold | 96 | 15 | 16 | -24.07 | -22.408 | 3.333 | 0.018 | 15 |
| ss_cold | 108 | 22 | 22 | -20.467 | -20.534 | 2.65 | 2.512 | 9 |
| ff_hot | 84 | 16 | 16 | -22.465 | -22.519 | 0.893 | 0.978 | 15 |
| ff_hot | 96 | 14 | 14 | -20.401 | -20.414 | 0.824 | 0.792 | 14 |
| ff_hot | 108 | 15 | 15 | -18.847 | -18.844 | 0.725 | 0.728 | 15 |
| ss_hot | 96 | not run | 17 | | -21.944 | | 0.141 | 14 |

The new bench ran the 1.32 V jobs too. At tt they kept the old codes (17, 13 and 13 at 84, 96 and 108 GHz), and at ss_cold they gave 17, 11 and 13 (p4 -24.88, -25.94 and -22.93 dBm). At ss_hot and 96 GHz the 1.32 V job gave code 12 and -24.17 dBm.

Two codes differ. To tell the search from the tuning, both searches were run by hand at each other's vtune on the same corner decks.

| Point | Old search vtune, V | New search vtune, V | Old search at the new vtune | New search at the old vtune | Deciding trial, det minus ref at its edge |
|---|---|---|---|---|---|
| ss_cold, 96 GHz | 0.70840 | 0.68724 | 16 | 15 | code 16: +0.51 mV at 0.7084 V, -2.23 mV at 0.6872 V |
| tt, 96 GHz | 0.69523 | 0.69385 | 14 | 15 | code 15: -0.28 mV old, -0.07 and +0.04 mV new |

At ss_cold and 96 GHz both searches agree at either vtune. The new curve table starts the tuning elsewhere, and the two vtunes both lie within the 0.2 % tolerance. The swing at code 16 moves by about 0.4 % between them, which is enough to move det minus ref across zero. At tt and 96 GHz the swing at code 15 lies within 0.3 mV of the trip at either vtune, below the comparator's resolution. A 14 ns copy of the new trial at code 15 with the clock left running read det minus ref of -0.07 to -0.12 mV before each edge and decided low, high and low at 4, 8 and 12 ns. The old search, with the comparator clocked through every earlier trial, decided high on -0.28 mV. Either code is one the engine can reach there. The searches at ff_hot, 96 and 108 GHz, and at ss_cold, 108 GHz, were also run both ways at the same vtune and agreed.

## 3. Curve table

`make fourth-plan` runs `benches/fourth_plan.py` as the bench `fourth_plan` at tt. It makes the bench's own 1.2 ns frequency runs at the nominal code, for all 16 band and bank codes at vtune of 0.15, 0.375, 0.6, 0.825 and 1.05 V, two ngspice at a time. It writes `benches/fourth_curves.json`, whose first line names the command, the commit, the corner, the core netlist and the time, and it reads the table back through the bench before make copies it in. On the drawn core of 5fb3b91 it took 5.5 minutes and 10.6 CPU-minutes while other jobs ran. Band 0 came out 0.06 to 0.49 GHz above the typed table, which had been made before band 0's full scale followed the band, and band 1 within 0.016 GHz of it.

The settings that the plan may use stay a commented list in the bench, PLAN, with band 1's banks 4 to 7 left out. Band 0 is taken wherever its curve reaches the target, because it needs less tail current, and within a band the smallest bank whose curve keeps 2 % of the target to both of its ends (ROOM_PCT, about the spread of the tuning range over the corners). Where no bank keeps that room, the one that keeps the most is taken. This picks band 0, bank 6 at 84 GHz, band 0, bank 0 at 96 GHz and band 1, bank 1 at 108 GHz, as before.

## 4. Rail margin

The bench prints `rail_margin_codes`, the searched code's distance to 0 or 31, and the own row rail_margin holds it at 1 or more at 84, 96 and 108 GHz on tt, ss_cold, ff_hot and ss_hot. Every run above gave 6 or more. The 84 and 108 GHz points at ss_hot were not run here.

## 5. Cost

The table below gives the cost of each job on this machine, with two jobs of this bench at a time and other work running (load average 4 to 7). CPU time is the user time of each `signoff sim` command over its two jobs.

| Jobs | Bench | Simulated a job, ns | Minutes a job | CPU-seconds a job |
|---|---|---|---|---|
| tt, 96 GHz, both supplies | old | 55.1 | 5.4 to 5.5 | 323 |
| tt, 96 GHz, both supplies | new | 34.7 | 3.0 to 3.2 | 185 |
| ss_cold, 108 GHz, both supplies | old | 53.9 to 55.1 | 7.5 to 8.4 | 475 |
| ss_cold, 108 GHz, both supplies | new | 35.9 to 38.4 | 4.8 to 5.4 | 305 |
| all 20 jobs of section 2 | new | 34.7 to 39.6 | 3.0 to 5.4 | 216 on average |

A job now costs 0.57 to 0.64 of the old one, not half. The five trial runs take about 80 % of it (245 of 300 seconds at tt and 108 GHz), and a third of each trial is the 2 ns from the evaluating edge to the falling edge where `dec` is read.

## 6. Tuning on the final core

The runs above were made on the core before the band plan of five corners (note on the band plan). On the final core, the CI run of 2026-12-21 on a fresh clone of 40a9b5f failed the bench at ff_hot and 84 GHz. The plan at tt's curves took band 0, bank 5, which at ff_hot reaches 21.0 GHz only at the bottom of vtune at the nominal code. The calibrated code is lower and runs faster, so the retune pushed vtune against 0.15 V twice and stopped on two equal points. At ss_hot and 84 GHz the same bank tuned at the top of vtune, where its curve is flat, and the secant through two points there stepped out of the range until the tuning runs ran out.

Two changes followed. After the first run, which scales the curves to the corner, the plan is chosen again at that scale, so a setting with too little room is left at once (bank 6 at ff_hot and bank 4 at ss_hot, at 84 GHz). Once the points bracket the target, each step stays inside the nearest bracketing pair, on its secant or at its middle where the secant lands within a tenth of the pair's span from one end. Design runs of the bench at 84 GHz (`signoff sim`, extracted core with schematic blocks) then gave code 12 in bank 6 at ff_hot, code 14 in bank 5 at tt as before, and code 26 in bank 4 at ss_hot.

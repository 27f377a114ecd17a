# Fourth bench searched before lock

The fourth bench plays the engine's binary search of the tail code in the ngspice control block, deciding each bit on the comparator output `dec`, and measures the fourth harmonic at the code it finds. Its first form kicked only the I tank, held the first trial for one clock cycle and gave each bit two. At ss_cold in band 1 the I tank then swung 27 to 44 % above Q while quadrature was still pulling in. The detector reads the I tank alone, so the search decided on an inflated swing and ended low, and the CI run on a fresh clone read -30.75 dBm and an I/Q error of 75.98 degrees at 108 GHz there. The bench also measured at the searched code without retuning, which left the output up to 1.2 % from fout (84.16, 97.18 and 107.77 GHz at tt).

## Cause

The Q tank was left for the coupling network to pull into quadrature, and the hold and the bit time were both shorter than the engine's, so decisions were taken before the circuit had locked. The swing also sets the tank frequency, and the code moves it away from the vtune found at the nominal code. At 96 GHz, tt, the step from code 16 to code 8 moved the output by 1.2 %.

## Fix

Both tanks are kicked, I at 50 ps and Q a quarter period of fout/4 later. This starts I leading Q, the sense that band 1 does not select on its own (note on the quadrature sense). The bench forms windows of four periods, one period apart, from the kicks to the first decision. It prints the I/Q error and Q over I of the last window as `lock_iq_error_deg` and `lock_q_over_i`, and it fails unless every window in the 8 ns before the first decision is within 3 degrees and has Q over I between 0.95 and 1.05. A trial is therefore never read before lock has held for as long as a trial settles. The clock starts at 2 ns, which puts the first evaluation at 10 ns. In every run below, lock held from 0.22 to 0.67 ns into the run.

Each bit takes SETTLE_CYCLES + 1 clock cycles, and the bench reads SETTLE_CYCLES from the engine's source. A trial code is applied at the falling edge where the previous decision is read, the comparator evaluates it 10 ns later, and `dec` is read at the next falling edge, 12 ns after the step. The engine applies a trial at a rising edge and evaluates it 8 ns later, so each trial here settles half a cycle longer.

The search run goes on for 2 ns at the searched code, and its last nanosecond gives the frequency for the first vtune step. That step uses the slope found at the nominal code, which is too shallow at lower codes (9.6 against 12.1 GHz of output per volt at 96 GHz, tt, codes 16 and 8), so a secant step through the two points at the searched code sometimes follows. Each step is a fresh 3.5 ns run at the searched code, kicked in quadrature. When 4 times the fundamental is within 0.2 % of fout, the figures are taken from the last 1.5 ns of that run. `tuning_runs` counts the runs at both codes.

## Results

The figures are from `signoff sim -j 4 signoff/hasquad.toml fourth --corner C` for tt, ss_cold and ff_hot (schematic). At ff_hot the supply is 1.32 V already, so its vce points repeat the 84 and 108 GHz rows.

| Corner | fout (GHz) | VDD (V) | Code | fout_actual (GHz) | Lock error (deg) | Lock Q/I | I/Q error (deg) | p4 (dBm) | Supply (mW) | Vce max (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 84 | 1.20 | 11 | 83.958 | 0.009 | 1.0001 | 0.012 | -25.02 | 26.64 | 1.237 |
| tt | 96 | 1.20 | 8 | 95.997 | 0.005 | 1.0000 | 0.024 | -25.56 | 20.45 | 1.220 |
| tt | 108 | 1.20 | 21 | 107.980 | 0.013 | 1.0003 | 0.015 | -22.42 | 46.20 | 1.248 |
| tt | 84 | 1.32 | 10 | 83.923 | 0.008 | 1.0001 | 0.012 | -24.09 | 30.21 | 1.250 |
| tt | 108 | 1.32 | 17 | 108.000 | 0.009 | 1.0002 | 0.022 | -22.96 | 47.76 | 1.239 |
| ss_cold | 84 | 1.08 | 14 | 83.993 | 0.012 | 1.0002 | 0.018 | -26.42 | 22.79 | 1.302 |
| ss_cold | 96 | 1.08 | 9 | 96.001 | 0.038 | 1.0006 | 0.044 | -27.32 | 16.02 | 1.265 |
| ss_cold | 108 | 1.08 | 27 | 107.860 | 0.017 | 1.0003 | 0.123 | -23.90 | 37.37 | 1.303 |
| ss_cold | 84 | 1.32 | 9 | 84.006 | 0.026 | 1.0003 | 0.020 | -29.26 | 25.39 | 1.281 |
| ss_cold | 108 | 1.32 | 15 | 108.000 | 0.022 | 1.0004 | 0.037 | -25.77 | 39.34 | 1.279 |
| ff_hot | 84 | 1.32 | 10 | 83.992 | 0.001 | 1.0000 | 0.009 | -23.07 | 33.41 | 1.202 |
| ff_hot | 96 | 1.32 | 9 | 95.842 | 0.009 | 1.0001 | 0.021 | -23.25 | 30.52 | 1.195 |
| ff_hot | 108 | 1.32 | 31 | 107.990 | 0.004 | 1.0000 | 0.021 | -22.88 | 89.81 | 1.229 |

The power at 108 GHz, tt, is 46.20 mW, over the 46 mW limit as it was before the change. At ff_hot and 108 GHz the search rails at code 31. The I swing there peaks near code 24 (1.270 V) and falls to 1.252 V at code 31, so every decision reads the swing below the trip.

A job takes 5.8 to 8.7 CPU minutes at tt, with a mean of 7.3, and means of 8.4 at ss_cold and 7.6 at ff_hot. The search run takes 79 to 88 % of a job. It is 62 ns long, and the engine's timing sets most of that, with five bits of 12 ns after the first evaluation at 10 ns. A step of 1 ps costs 4.9 ms at 84 GHz and 6.1 ms at 108 GHz (tt). The old bench took about 7.5 CPU minutes a job at 96 GHz, tt.

The 0.2 % holds at the bench's own 1 ps step. A 3.5 ns run at 96 GHz, tt (code 8, vtune 0.7372 V) read 95.997 GHz at 1 ps, 96.123 GHz at 0.5 ps and 96.158 GHz at 0.25 ps. The trapezoidal rule therefore reads about 0.18 % low at 1 ps.

## Trial runs

The search no longer runs at the engine's edges in one long run. Each trial code now runs on its own from the kicks, with the comparator's first rising edge at 4 ns and `dec` read at 6 ns, and the first trial must hold lock from 2 ns to its decision (note on the fourth bench's trial runs). The searched code's trial gives the frequency for the first vtune step, and the retuning and measurement above are unchanged.

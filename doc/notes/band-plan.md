# Band plan over five corners

Band 0 now reaches over the former gap between the bands, and band 1 serves only the top of the range, where its search ends unrailed at the swing target. Four changes make this plan: the band switch is 600 um (was 300 um), the bank MIMs are 1.6 times the first binary set, the inner section of hq_inductor is 20 pH (was 45 pH), and the DAC's bias leg runs at 1.875 mA (was 1.5 mA) with band 0 at 0.86 of band 1's full scale (was 0.5).

## Cause

As built, band 0 topped out at 24.6 GHz at tt and 23.8 GHz at ss_hot (bank 0, vtune at VDD - 0.15 V). Band 1 below about 25 GHz needs more than the DAC gives, and at ss_hot its swing hardly grows with current: on the cells of attempt 2 below, code 24 to code 30 (14 % more supply current) took band 1, bank 0 at mid vtune from 1.287 to 1.328 V. The emitters sit at 0.12 V there, so the DAC runs in deep triode, and the tank's own losses at 85 C grow with the swing. Band 0 was therefore alone below about 26 GHz at ss_hot, with no usable band 1 code to hand over to. At the other end, with bcs capacitors at 1.08 V and -20 C, band 0, bank 7 started at 21.25 GHz, above the 21.0 GHz of tuning_low.

## Attempts

All figures in this section come from scratch runs of 2.5 ns from the fourth bench's kicks at a fixed code, with the extracted core and the other blocks as schematics (`signoff sim` of a scratch command bench, frequency and swing over the last 0.8 ns at a 1 ps step). They are compared at one setting and corner at a time, so the step's small frequency error cancels. The table below gives each attempt and what it moved at ss_hot unless another corner is named.

| Attempt | Change | Band 0 top, GHz | Band 1 swing at code 30, V | Other effect |
|---|---|---|---|---|
| as built | | 23.78 | 1.222 at 25.58 GHz (bank 1, vtune 0.15 V) | tuning_low 21.25 GHz at ss_cold_bcs (CI run on a fresh clone with the five-corner lock) |
| 1 | bias leg 1.875 mA, full scale 21.7 to 26.4 mA at ss_hot | 23.66 | 1.270 at 25.57 GHz | 14 % more supply current for 3.9 % more swing; tail_settle -0.92 % at ss_cold |
| 2 | bank MIMs 1.35 times, inner section 38 pH | 23.92 | 1.192 at 24.81 GHz | band 1 top 28.03 to 27.37 GHz; band 0 bottom at tt 20.22 to 19.40 GHz |
| probe on attempt 2 | base resistors halved | | 1.317 against 1.328 (bank 0, mid vtune) | base 19 mV higher, swing lower from the heavier base load |
| probe on attempt 2 | DAC devices 1.5 times wider | | 1.357 against 1.328 | 17 % more current |
| 3 | band switch 600 um | 23.23 | 1.370 at 25.88 GHz (bank 2, vtune 0.93 V), against 1.222 at 25.62 GHz | band 0 top at tt 24.80 to 24.01 GHz |
| final | attempt 3 with bank MIMs 1.6 times, inner section 20 pH, band 0 at 0.63 of full scale (0.86 in the end) | 25.51 (code 14) | 1.370 at 25.62 GHz (bank 0, vtune 0.15 V) | see below |

The probes show that at ss_hot band 1 is limited by the tank's losses, not by the current. The wider band switch is the one change that raised band 1's swing there, by 10 to 12 % at the same current, and it costs band 0 about 3 % of its top through its off capacitance. The larger bank and the shorter inner section win that back: the bank pulls band 0's bottom down, and the shorter inner section lifts the whole band. Band 0 then needs more of the DAC at its low end. Its full scale rose from half to 0.63 of band 1's (xmh narrowed from 60 to 35 um), then to 0.75 (xmh 20 um), after the model bench at ss_hot still found bank 4 needing code 32.5 at the bottom of vtune, and last to 0.86 (xmh 10 um), after the fourth bench at ss_hot and 84 GHz still searched to code 31 with 1.345 V, 3.5 % above the target: the detector reads about 3 % low at ss_hot, so band 0 needs a full scale above the swing target's own need there.

## Figures

The runs below were made with band 0 at 0.63 of full scale, before the last two steps to 0.86, which give each band 0 code about 36 % more current and leave band 1 as it was. The table below gives the top of band 0 and the lowest band 1 setting whose swing at code 30 clears the trip of 1.321 V with some margin, from the same scratch runs. Band 0's top is read at code 14 (code 12 at tt), near its calibrated code.

| Corner | Band 0 top, GHz | Swing there, V | Lowest usable band 1, GHz | Swing there at code 30, V | Overlap |
|---|---|---|---|---|---|
| tt | 26.15 | 1.405 | 25.21 (bank 1, vtune 0.15 V) | 1.379 at code 16 | 3.7 % |
| ss_cold | 25.80 | 1.452 | 24.96 (bank 1, vtune 0.15 V) | 1.459 | 3.4 % |
| ff_hot | 26.24 | 1.446 | 26.15 (bank 2, vtune high) | 1.373 | 0.3 % |
| ss_hot | 25.51 | 1.346 | 25.62 (bank 0, vtune 0.15 V) | 1.370 | -0.4 % |
| ss_cold_bcs | 26.76 | 1.545 | 24.37 (bank 3, vtune 0.15 V) | 1.537 | 9.8 % |

At ff_hot band 1, bank 1 at vtune 0.15 V (25.14 GHz) swings 1.342 V at code 30, just above the trip, so the handover there rests on its upper banks. ss_hot keeps a gap of 0.4 % in these runs and 350 MHz (1.4 %) in the model's usable codes (model bench at ss_hot on the final cells, design run): its band 0 top is held down by tuning_low at ss_cold_bcs, which a shorter inner section would lift past 21.0 GHz, and its band 1 bottom by the losses above. The aim of 2 % overlap is met at tt, ss_cold and ss_cold_bcs only. The model's code_overlap row, which counts usable codes only, judges the same question at every corner (note on the model).

The whole circuit on the final cells (`make sim`, both bands at tt) calibrated band 0 on code 11 (1.273 V, -22.28 dBm at 25.27 GHz) and band 1 on code 13 (1.300 V, -20.66 dBm at 26.31 GHz). Band 0 now runs on coarser codes than the 14 to 17 of the note on band 0 on fine codes, because its full scale rose to serve ss_hot.

The tuning bench on the final cells (`signoff sim`, extracted core) gave tuning_low 20.661 GHz at ss_cold_bcs (code 21, 1.302 V) and tuning_high 27.582 GHz at ss_hot (hq_core configuration, code 15, 1.313 V), the two corners that bound them. At ss_hot the band 0 edge (bank 7, vtune 0.15 V) reaches only 1.071 V at code 31, so that code is railed there; the frequency row is unaffected, and the fourth bench's lowest point (84 GHz) uses a smaller bank.

# Gap between the bands

The first bank sizing scaled the bank MIMs and switches to 0.78 of 16, 32 and 64 fF and added 22 fF of fixed MIM on each end, to move the extreme codes onto 19.9 and 28.4 GHz. The tuning table from core_osc at tt (7 mA tails, schematic) then gave 19.58 to 23.16 GHz in band 0 and 23.57 to 28.59 GHz in band 1, a gap of 0.4 GHz between the bands.

The cause is that each band must span the whole capacitance ratio of 1.55 on its own, and band 0 also carries the off capacitance of the band switch (about 28 fF referred to an end with a 440 um switch). Trimming the bank and padding the ends narrowed each band below the step between the two inductances.

The fix removes the padding, restores the 16, 32 and 64 fF bank with 16, 32 and 64 um switches, widens the varactors to 10 um and narrows the band switch to 300 um (2.1 ohm at tt). With the final cells, core_osc (7 mA tails, 5 ns runs) gives 19.15 to 23.70 and 22.56 to 28.66 GHz at tt, 18.72 to 23.45 and 21.90 to 28.30 GHz at ss_cold, and 19.62 to 23.89 and 23.14 to 28.93 GHz at ff_hot. The narrowest overlap between the bands is 0.75 GHz at ff_hot.

With the collector taps moved to 0.63 and 0.51 of the end voltage and the smaller base divider (note on collector taps and base divider for 1.3 V), the npn pair loads the ends less and both bands move up. core_osc (12 mA tails, 5 ns runs, schematic) gives band 0 from 19.49, 19.13 and 19.88 GHz (bank 7, vtune 0.15 V) at tt, ss_cold and ff_hot, and band 1 up to 29.02, 28.77 and 29.11 GHz (bank 0, vtune VDD - 0.15 V). The overlap between the bands (band 0 bank 0 at the top of vtune against band 1 bank 7 at 0.15 V) is 1.09 GHz at tt, 1.42 GHz at ss_cold and 0.70 GHz at ff_hot. With the inner segment of hq_inductor cut to 45 pH, band 0 starts at 19.95 GHz at tt and 20.40 GHz at ff_hot and reaches 24.51 GHz at ss_cold, and the overlap grows to 2.1 GHz at ss_cold and 1.4 GHz at ff_hot.

# Band 1 needs more tail current near 24 GHz

At 1.3 V differential peak, band 1 near the bottom of its range needs far more tail current than the tail DAC gives. core_osc (schematic, bench current tails) at band 1, bank 6, vtune 0.61 V (24.0 GHz at tt) gives 0.85, 1.01, 1.11 and 1.20 V at 13, 16, 19 and 22 mA at tt, and 1.10 V at 23.3 mA at ff_hot (24.15 GHz). At ss_cold (23.79 GHz) 21.4 mA gives 1.33 V, but the cores no longer lock in quadrature there (I/Q error -64 degrees, p4 -32.4 dBm) and the emitters fall to 0.05 V. Bank 5 at vtune 0.3 V and bank 7 at vtune 0.75 V are no better (1.04 and 0.98 V at 16 mA, tt). The band edge at 29 GHz needs 14.3 mA at tt and 19.8 mA at ff_hot, and band 0 at 24 GHz (bank 0, vtune 0.95 V) needs 9.4 mA at tt.

The tank parallel resistance falls with the square of frequency, because the inductor's series resistance is fixed and the band switch adds 2.1 ohm to the loop, so band 1 at 24 GHz has about 0.68 of its resistance at 29 GHz. The collector tap at 0.51 in band 1 costs another factor of 1.2 against the first cut. The swing also grows more slowly than the current above 1 V, because the coupling channels take more of the tank current as they conduct harder.

The fix moves 24 GHz into band 0 at every corner. The inner segment of hq_inductor was cut from 53.5 to 45 pH, which raises band 0 by about 2.5 % and leaves band 1 alone. Band 0 then reaches 24.51 GHz at ss_cold and still starts at 20.40 GHz at ff_hot. At bank 0, vtune 0.73 V, 1.3 V needs 9.3, 8.1 and 11.6 mA at tt, ss_cold and ff_hot, with p4 of -21.6 to -22.9 dBm and a forward bias of up to 0.57 V (ss_cold). Band 1 below about 25 GHz remains expensive and should not be used for an output point.

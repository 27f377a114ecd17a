# Coupling-cell sweep

The coupling_cell bench drives one coupling network (four sg13_lv NMOS of the hq_core style, four hq_source_inductor, the combining node, 0.3 pF to 50 ohm) from four quadrature 24 GHz tanks. Each tank end is a parallel RLC tuned to 24 GHz with 130 ohm parallel resistance, so the drive sees the tank's resistance at the fundamental and its capacitance at the harmonics. Every point runs twice, the second time with the drive rescaled so that the ends swing at the stated amplitude, as the calibrated tail holds them in the core. Figures are from the schematic at tt (coupling_cell, tt, 4 ns transients, last 1 ns analysed).

The injection ratio is the fundamental drain current of the coupling device on ip, taken in quadrature with the ip voltage, divided by the tank's own fundamental current (end amplitude over 130 ohm). vcm = self means the drains sit on the ends and cmb is left floating. Any other vcm means the drains are coupled through 1 pF and cmb is held at vcm through 2 kohm. ipos and ineg are the peak drain currents of the ip device in each direction.

| W (um) | vcm (V) | cmb (V) | p4 (dBm) | injection ratio | ipos (mA) | ineg (mA) |
|---|---|---|---|---|---|---|
| 16 | self | 1.018 | -43.6 | 0.20 | 0.85 | -0.83 |
| 16 | 0.75 | 0.654 | -28.9 | 0.14 | 1.13 | -2.08 |
| 24 | self | 1.021 | -42.4 | 0.28 | 1.22 | -1.19 |
| 24 | 0.75 | 0.659 | -26.5 | 0.20 | 1.56 | -2.86 |
| 32 | self | 1.024 | -41.9 | 0.37 | 1.59 | -1.56 |
| 32 | 0.55 | 0.470 | -26.0 | 0.12 | 4.64 | -6.15 |
| 32 | 0.65 | 0.568 | -24.8 | 0.20 | 3.20 | -4.72 |
| 32 | 0.75 | 0.663 | -24.9 | 0.26 | 1.92 | -3.56 |
| 32 | 0.85 | 0.758 | -26.5 | 0.31 | 1.49 | -2.50 |
| 32 | 0.95 | 0.855 | -29.8 | 0.35 | 1.53 | -1.61 |
| 32 | 1.05 | 0.953 | -35.3 | 0.37 | 1.56 | -1.49 |
| 48 | self | 1.029 | -41.2 | 0.54 | 2.33 | -2.28 |
| 48 | 0.65 | 0.575 | -22.1 | 0.29 | 4.20 | -6.60 |

The self-biased node settles at 1.02 V, the channels conduct both ways with equal peaks, and the fourth harmonic sits in the null at -41 to -44 dBm for every width. The forced sweep falls toward the same null as cmb rises past 0.95 V. Holding cmb lower through AC-coupled drains climbs out of the null, with a broad best near cmb = 0.57 to 0.66 V (-24.8 dBm at 32 um). With cmb held, conduction still runs both ways but the reverse peak is larger.

The AC-coupled arrangement was then tried in the core (core_osc at tt, on a scratch copy of hq_core with the drains coupled through 1 pF and cmb held at 0.6 to 1.08 V through 2 kohm). The two oscillators locked in phase or in antiphase at every bias, never in quadrature. The drains see no DC drain-source voltage there, so the channels act as gate-modulated resistors to an AC ground and give no quadrature injection. The fallback is therefore not used.

The operating point chosen is the self-biased node with 32 um devices (injection ratio 0.37, above 0.15 with margin for mismatch). It is the only zero-bias arrangement that locks in quadrature. Its fourth harmonic needs a larger end swing than the 0.45 V per side of the architecture (section 4). At 32 um, self-biased, the same bench gives -41.8, -30.1 and -22.7 dBm at 0.45, 0.55 and 0.65 V per side.

With the swing target at 1.3 V differential peak, the bench prints its chosen point at 0.65 V per side. coupling_cell at tt gives p4_dbm = -22.7, injection_ratio = 0.33, cmb_v = 0.96 V and peak drain currents of 2.13 and -2.77 mA there.

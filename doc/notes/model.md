# Numpy model of the quadrature source

The model in `analysis/model.py` predicts the tank tuning, the fourth harmonic that the coupling devices make as switching mixers, the 2nd and 6th harmonics that I/Q mismatch leaks, and the output phase noise. The command bench `benches/model.py` runs the short block simulations that set its parameters at the corner that signoff gives, runs one transistor point for comparison, and prints `code_overlap_mhz`, `p4_error_db` and `pn_10mhz_dbc` for the rows code_overlap, model_agreement and phase_noise. It also leaves the parameters in `parameters.npz` in its run folder, from which `make sweep` prints p4 against the output frequency. The paper cited below is Zhang et al., "85-to-127 GHz CMOS Signal Generation Using a Quadrature VCO With Passive Coupling and Broadband Harmonic Combining for Rotational Spectroscopy", IEEE Journal of Solid-State Circuits, 2015.

## 1 Equations

Each part of the model and the relation it rests on are listed below.

| Part | Relation | Source |
|---|---|---|
| tank per band | fit of w Im(Y) = w^2 C - 1/L around the zero of Im(Y), L the median over the band, C = 1/(w0^2 L), R_p = 1/Re(Y) at w0, Q = R_p/(w0 L) | parallel RLC, textbook |
| tank against code | C = C_bank(bank) + C_eff(vtune) + C_offset(band), G = G_bank(bank) + G_varactor(vtune) | additive parallel elements |
| varactor in oscillation | C_eff = (1/pi) integral of C(vtune - a sin t) cos^2 t dt, a the gate amplitude | fundamental of i = C(v) dv/dt (describing function) |
| code overlap | top of each code (vtune = VDD - 0.15 V) less the bottom of the next code up (vtune = 0.15 V), codes from band 0 bank 7 to band 1 bank 0 | definition |
| end waveforms | equation (2) with the ends' own harmonics and an I/Q amplitude and phase error | paper, Sections III-B and III-C |
| ideal switches | equations (3) to (8), and equation (9) in closed form from the Fourier series of sin(x) sgn(cos x) and abs(cos x) | paper, Sections III-B and III-C |
| switch mixing | node held where the four channels carry no mean current, Norton current I_n of the sum and mean conductance G0, V_out(n) = H(nf) I_n / (G0 + 1/Z(nf)) | paper, Section III-B, and equation (4) for ideal switches |
| phase noise | L = 10 log[2FkT/P_s (1 + (f0/(2 Q df))^2)(1 + f_c/df)], plus 20 log 4 for the fourth harmonic | Leeson, Proc. IEEE, 1966 |

The channel law is a table of the coupling device's DC current against gate, drain and source voltage. Z and H are the combining network's impedance at the four sources driven together and its transfer to the 50 ohm load, from an AC run.

ngspice has no periodic noise analysis, so F comes from `.noise` at the DC operating point at code 14. F is the tank-referred noise current over 4kT/R_p. Both devices of each pair conduct all the time at that point, where in oscillation they switch, so F is an estimate and not a periodic-noise result. The coupling devices are off at the DC point and add their in-phase fundamental conductance G_c (from the channel law) to the tank loss and 4kT G_c to the noise. f_c is the flicker corner of the noise on the I tail node.

## 2 Block runs

The bench runs the simulations below one after the other, each through the header and netlist that signoff gives. Times are those of the tt job in the run of section 3.

| Run | Circuit | Analysis | Sets | Time (s) |
|---|---|---|---|---|
| channel | the coupling device on ip, qp and s1, as the netlist holds it | DC, gate and drain over VDD +/- 1 V, source over 17 levels | channel law | 1 |
| network | core with ideal DC ends and tails off, source inductors, output inductors, 50 ohm | AC, 36 to 184 GHz, cmb held at the model's self-bias | Z, H | 1 |
| tank | top at code 0, Q tank driven in quadrature | 68 AC sweeps: bank 0 at 25 vtune points, banks 1 to 7 at VDD/2, bank 7 at both vtune limits as a check | L, C and G against bank and vtune | 69 |
| check110 to check150 | as network, ends driven by quadrature sines at 24 GHz | transient, 1.5 ns | none, a check of the mixing model | 20 |
| low0, low1, high1 | top, band 0 bank 6 code 20, band 1 bank 3 and bank 1 code 16, vtune mid-range | transient, 1.2 ns | C offset, gate ratio, end harmonics | 55 |
| point | top, band 0 bank 0 code 14, vtune from the model for 24 GHz | transient, 3.5 ns | C offset, end harmonics, the transistor p4 | 47 |
| noise | top at the point's setting, Sparse 1.3 | .noise near f0, and 1 kHz to 100 MHz at tail_i | F, f_c | 3 |

KLU runs no `.noise` in this ngspice, so the noise deck, and the AC and DC decks, set `.options sparse` after the header. Five operating points of the top at tt took 6.0 s with Sparse 1.3 and 10.5 s with KLU. The codes are those that the fourth bench calibrated at tt, and are kept at every corner.

## 3 Figures at each corner

The figures below come from `make -o layout sweep SWEEP_OUT=build/helper_model/sweep` on the working tree of 3a29790, which ran the model bench at tt, ss_cold and ff_hot, one after the other, on the extracted core with the other blocks from their schematics. The second column says whether a figure comes from the model or from a simulation, and from which.

| Figure | Kind | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| code_overlap_mhz | model | 870.67 | 590.44 | 1013.16 |
| least overlap, lower code (band, bank) | model | 0, 7 | 0, 4 | 0, 0 |
| band_low_ghz (band 0, bank 7, 0.15 V) | model | 20.289 | 19.974 | 20.605 |
| band_high_ghz (band 1, bank 0, VDD - 0.15 V) | model | 29.083 | 28.612 | 29.355 |
| band 0 inductance (pH) | AC run | 436.81 | 436.19 | 437.34 |
| band 1 inductance (pH) | AC run | 347.42 | 351.62 | 346.05 |
| band 0 C offset, spread (fF) | calibration runs | -0.03, 0.29 | 0.21, 0.24 | 0.70, 0.29 |
| band 1 C offset, spread (fF) | calibration runs | 3.03, 0.12 | 3.12, 0.47 | 3.93, 0.02 |
| tank_additivity_ff | AC run | 0.30 | 0.45 | 0.29 |
| point output (GHz) | simulation | 96.084 | 96.250 | 95.738 |
| point swing (V) | simulation | 1.275 | 1.220 | 1.308 |
| point p4 (dBm) | simulation | -22.14 | -25.69 | -20.48 |
| model p4 (dBm) | model | -21.43 | -25.14 | -20.26 |
| p4_error_db | model against simulation | 0.71 | 0.55 | 0.23 |
| point p2, p6 (dBm) | simulation | -87.8, -72.3 | -76.0, -69.0 | -86.7, -83.3 |

The CI run of 2026-12-21 on f6e4c7a, with the comparison point's vtune taken at the nearer end of the range where the model misses 24 GHz (it did not miss at any corner), gave the same code_overlap_mhz, p4_error_db and pn_10mhz_dbc to every printed digit.
| model p2, p6 (dBm) | model | -89.9, -71.6 | -77.9, -72.6 | -84.8, -70.0 |
| network_error_db (1.1 to 1.5 V) | model against simulation | 0.97 | 0.65 | 1.55 |
| tank Q, loaded | model | 6.03 | 6.84 | 5.08 |
| noise factor F | .noise and model | 12.85 | 12.93 | 13.64 |
| flicker corner (MHz) | .noise | 1.08 | 1.14 | 1.00 |
| pn_10mhz_dbc, fourth harmonic | model | -104.36 | -105.19 | -102.88 |
| job time (s) | | 201 | 146 | 156 |

A tt job alone with a load average of 5 on 8 cores took 201 s as well (`signoff sim signoff/hasquad.toml model --corner tt`), so the time-out is set at 10 minutes.

The model is given the point's own end waveforms: swing, harmonics 2 to 5, Q over I and I/Q error. Without the ends' harmonics it reads -19.32 dBm at tt, 2.8 dB high, because the common-mode second harmonic of 4 % at the ends costs 2.9 dB of p4. The network checks drive pure sines, and the model falls short of them as the swing grows (by 1.0 dB at tt and 1.6 dB at ff_hot at 1.5 V), because the channel law holds no charge.

## 4 Sweep

`make sweep` prints p4 from 84 to 108 GHz in 0.5 GHz steps at the swing target of 1.30 V. For each frequency it takes band 0 where it reaches, then band 1 banks 0 to 3, then banks 4 to 7, with vtune nearest mid-range, and it interpolates the ends' harmonics between the calibration runs of the band. In the run of section 3 all 49 points of each corner gave a value, as summarised below.

| Corner | Lowest p4 (dBm) | At (GHz) | Highest p4 (dBm) | Band 1 banks 4 to 7 serve (GHz) |
|---|---|---|---|---|
| tt | -21.22 | 84.0 | -19.06 | 99.0 to 101.0 |
| ss_cold | -22.86 | 84.0 | -20.75 | 97.5 to 100.0 |
| ff_hot | -20.38 | 96.0 | -18.39 | 100.0 to 101.5 |

The fourth bench plans no band 1 bank above 3, because there the DAC may not reach the swing target, and the sweep assumes it does.

## 5 Not done

- The model does not predict the swing from the tail code. Its inputs are the end swing and waveform shape.
- The capacitance of the active devices in oscillation enters as one offset a band, from two runs a band at fixed codes. Away from tt these codes do not give the swing target.
- The channel law has no charge, and the network is reduced to one common node at the four sources.
- Phase noise is estimated at one point (96 GHz, band 0, bank 0) from `.noise` at the DC operating point, not from a periodic analysis.
- No planted fault moves a model figure yet.
- signoff/pending still lists the model and its two rows as not built.

# Numpy model of the quadrature source

The model in `analysis/model.py` predicts the tank tuning, the tail code that a search for the 1.30 V swing target ends on, the swing at that code, the fourth harmonic that the coupling devices make as switching mixers, and the output phase noise. The command bench `benches/model.py` runs short block simulations at the corner that signoff gives and sets the model's parameters from them. The model then decides which band and bank codes are usable and predicts a calibrated point. Only after that prediction is printed does the bench search the tail code of that point on the transistors and measure it. The bench prints `code_overlap_mhz`, `p4_error_db` and `pn_10mhz_dbc` for the rows code_overlap, model_agreement and phase_noise, and leaves its parameters in `parameters.npz`, from which `make sweep` prints p4 against output frequency. The paper cited below is Zhang et al., "85-to-127 GHz CMOS Signal Generation Using a Quadrature VCO With Passive Coupling and Broadband Harmonic Combining for Rotational Spectroscopy", IEEE Journal of Solid-State Circuits, 2015.

## 1 Equations

Each part of the model and the relation it rests on are listed below.

| Part | Relation | Source |
|---|---|---|
| tank per band | fit of w Im(Y) = w^2 C - 1/L around the zero of Im(Y), L the median over the band, C = 1/(w0^2 L), G = Re(Y) at w0 | parallel RLC, textbook |
| tank against code | C = C_bank(bank) + C_eff(vtune) + C_offset(band), G = G_bank(bank) + G_eff(vtune) | additive parallel elements |
| varactor in oscillation | C_eff = (1/pi) integral of C(vtune - a sin t) cos^2 t dt, a the gate amplitude, and G_eff the same average of the varactor's loss | fundamental of i = C(v) dv/dt (describing function) |
| tail DAC | I(code) of each band from DC runs, needed code n by linear interpolation between codes, past code 31 by its last step | block run |
| drive law | V = a (I/G_eff)^b (f/f_ref)^c for each band, V the differential swing of the I tank | fitted on calibration runs, section 3 |
| search | ends at the integer part of n, railed at 0 or 31 | the engine keeps the largest code below the trip |
| usable code | 1 <= n <= 30 at each of 9 vtune points from 0.15 V to VDD - 0.15 V | section 4 |
| code overlap | top of each usable code (vtune = VDD - 0.15 V) less the bottom of the next usable code up (vtune = 0.15 V), codes from band 0, bank 7 to band 1, bank 0 | definition |
| end waveforms | equation (2) with harmonics 2 to 5 on each end, in perfect quadrature | paper, Sections III-B and III-C |
| ideal switches | equations (3) to (8), and equation (9) in closed form from the Fourier series of sin(x) sgn(cos x) and abs(cos x) | paper, Sections III-B and III-C |
| switch mixing | node held where the four channels carry no mean current, Norton current I_n of the sum and mean conductance G0, V_out(n) = H(nf) I_n / (G0 + 1/Z(nf)) | paper, Section III-B, and equation (4) for ideal switches |
| phase noise | L = 10 log[2FkT/P_s (1 + (f0/(2 Q df))^2)(1 + f_c/df)], plus 20 log 4 for the fourth harmonic | Leeson, Proc. IEEE, 1966 |

The channel law is a table of the coupling device's DC current against gate, drain and source voltage. Z and H are the combining network's impedance at the four sources driven together and its transfer to the 50 ohm load, from an AC run.

ngspice has no periodic noise analysis, so F comes from `.noise` at the DC operating point of the model's point. F is the tank-referred noise current over 4kT/R_p. Both devices of each pair conduct all the time at that point, where in oscillation they switch, so F is an estimate and not a periodic-noise result. The coupling devices are off at the DC point and add their in-phase fundamental conductance G_c (from the channel law) to the tank loss and 4kT G_c to the noise. f_c is the flicker corner of the noise on the I tail node. A fit that makes f_c negative fails the bench.

## 2 Block runs

The bench runs the simulations below one after the other, each through the header and netlist that signoff gives. Times are those of the tt job in the runs of section 5.

| Run | Circuit | Analysis | Sets | Time (s) |
|---|---|---|---|---|
| channel | the coupling device on ip, qp and s1, as the netlist holds it | DC, gate and drain over VDD +/- 1 V, source over 17 levels | channel law | 1 |
| network | core with ideal DC ends and tails off, source inductors, output inductors, 50 ohm | AC, 36 to 184 GHz, cmb held at the model's self-bias | Z, H | 0.5 |
| tank | top at code 0, Q tank driven in quadrature | 68 AC sweeps: bank 0 at 25 vtune points, banks 1 to 7 at VDD/2, bank 7 at both vtune limits as a check | L, C and G against bank and vtune | 37 |
| check110 to check150 | as network, ends driven by quadrature sines at 24 GHz | transient, 1.5 ns | none, a check of the mixing model | 11 |
| dac | hq_bias and hq_tail, each tail into an Nx = 6 npn13G2 pair with bases and collectors at VDD, as in tail_step | DC sweep of the supply from 0.4 V to VDD at each code 1 to 31, both bands | I(code) of each band | 8 |
| cal00 to cal13 | top, four runs a band at the settings of section 3 | transient, 1.8 ns, read over the last 0.5 ns | C offset, gate ratio, drive law, end waveforms | 104 |
| trial | top at the model's point setting, one run a trial code | transient, 1.8 ns, read over the last 0.5 ns | the transistor search | 62 |
| point | top at the point setting and the searched code | transient, 3.5 ns, read over the last 1.5 ns | the transistor p4 | 24 |
| noise | top at the model's point setting and code, Sparse 1.3 | .noise near f0, and 1 kHz to 100 MHz at tail_i | F, f_c | 1 |

KLU runs no `.noise` in this ngspice, so the noise deck, and the AC and DC decks, set `.options sparse` after the header. A plain operating point at each code of the dac run failed at ss_hot (band 0, code 6, after code 5) when the load npn13G2 stalled, while the supply sweep converged at every code and corner. Code 0 is not run and carries no current. The oscillator runs start from kicks of 10 mA into I and a quarter period later into Q. With the fourth bench's 1 mA kicks, band 1, bank 4, code 26 at ss_hot read 0.77 V over 1.0 to 1.5 ns, still growing toward its settled 0.94 V. With 10 mA it was within 0.3 % of that at 1.3 ns (hand runs of the bench's oscillator deck at ss_hot through a header written as signoff writes it, extracted core).

## 3 Calibration

The tank comes from the AC runs with the tails off. The oscillator runs then set what the AC runs cannot see, and none of them is the compared point. Each band runs four times: its first setting at code 16 and again at a code aimed 10 % of I/G past the target on the far side, which gives the drive law's exponent b, then two more settings at the code aimed at the target. Bank and vtune of each setting are listed below, vtune as a share of the range from 0.15 V to VDD - 0.15 V.

| Band | First setting, two runs | Second setting | Third setting |
|---|---|---|---|
| 0 | bank 4, 0.5 | bank 1, 0.9 | bank 7, 0.1 |
| 1 | bank 2, 0.5 | bank 0, 0.9 | bank 3, 0.1 |

The gate ratio and the capacitance offset of each band are the means over its four runs. The runs within 25 % of the target set the rest. The scale a and the frequency exponent c of the drive law are a least-squares fit of ln V - b ln(I/G_eff) against ln f. The end waveform at a swing and vtune is a least-squares plane in both through the same runs, for the dc level and for each harmonic of the end as a complex ratio to its fundamental.

The drive law needs the frequency term because the swing follows more than the AC loss. At ss_hot, band 0, bank 0, code 16, the swing rose from 1.184 V at vtune 0.54 V to 1.272 V at 0.93 V, while the AC loss fell only from 1.970 to 1.934 mS. From 0.15 V to 0.54 V the AC loss fell by 10 % and the swing rose by only 2 % (same hand runs as in section 2). A version of the bench with I/G alone read the swing at ss_cold, band 0, bank 0, code 16 as 1.244 V where the transistors gave 1.302 V, 4.5 % low. The end waveform needs vtune because the ends' 2nd harmonic turns with it. A version with a line in the swing alone gave the ss_hot point a 2nd harmonic of 1.6 % at 154 degrees where its own ends carried 3.9 % at 73 degrees, and its p4 read 1.2 dB high from that alone (the point's `point.raw` post-processed by hand).

## 4 Usable codes and the compared point

A code is usable when a search at the swing target ends unrailed with a code to spare at every vtune. For each band and bank the model takes 9 vtune points from 0.15 V to VDD - 0.15 V. At each it finds the tail current that the drive law needs for 1.30 V with the tank's G_eff and frequency at that swing, and turns it into the needed code n with the DAC table of that band. The code is usable if n lies from 1 to 30 at all 9 points, so that code 31 always remains above the target. A code that is not usable drops out of the overlap, and the overlap between the usable codes on either side of it counts. The two ends of the specification's range, 21.0 and 27.0 GHz, count as neighbours too: the lowest usable code must start below 21.0 GHz and the highest end above 27.0 GHz, so a band without a usable code reads as a gap to the end of the range, not as a pass.

The compared point is the usable code that reaches 24 GHz (96 GHz output) at the target swing with vtune nearest mid-range, or the end of a usable code nearest 24 GHz where none reaches it. The model predicts its code as the integer part of n at that vtune, the swing there from the drive law, the fundamental from the tank at that swing, and p4 from the mixing model with the end waveform of section 3. The transistors are then searched at the same band, bank and vtune by a swing criterion, not by the comparator: from the MSB, each trial code runs on its own from the kicks for 1.8 ns, and a bit is kept when the swing read over the last 0.5 ns is at most 1.30 V. A trial whose tanks have not started reads the peak of its window, far below the target. The point runs at the searched code for 3.5 ns and is read over its last 1.5 ns. p4_error_db is the magnitude of the difference of the two p4 values.

## 5 Figures at each corner

The figures below come from the CI run of 2026-12-21 on a fresh clone of def800b, on the final cells of the band plan (extracted core, other blocks from their schematics). The needed code of each band and bank, the worst over vtune, is listed first. A code above 30 is not usable.

| Band, bank | tt | ss_cold | ff_hot | ss_hot | ss_cold_bcs |
|---|---|---|---|---|---|
| 0, 7 | 16.00 | 24.75 | 12.24 | 37.82 | 16.38 |
| 0, 6 | 15.19 | 22.76 | 11.93 | 34.11 | 15.44 |
| 0, 5 | 14.14 | 20.38 | 11.48 | 29.72 | 14.26 |
| 0, 4 | 13.27 | 18.44 | 11.10 | 26.19 | 13.27 |
| 0, 3 | 12.07 | 16.02 | 10.51 | 22.01 | 11.96 |
| 0, 2 | 11.12 | 14.13 | 10.05 | 18.83 | 10.92 |
| 0, 1 | 9.89 | 11.83 | 9.39 | 15.17 | 9.61 |
| 0, 0 | 8.83 | 9.92 | 8.80 | 12.25 | 8.49 |
| 1, 7 | 30.07 | 61.95 | 29.93 | 94.19 | 26.43 |
| 1, 6 | 27.49 | 54.45 | 27.45 | 83.98 | 24.39 |
| 1, 5 | 24.50 | 45.92 | 24.56 | 72.38 | 22.01 |
| 1, 4 | 22.12 | 39.16 | 22.29 | 63.05 | 20.08 |
| 1, 3 | 19.21 | 31.19 | 19.49 | 52.06 | 17.69 |
| 1, 2 | 17.01 | 25.46 | 17.41 | 43.68 | 15.86 |
| 1, 1 | 14.41 | 19.61 | 14.95 | 34.07 | 13.64 |
| 1, 0 | 12.31 | 15.36 | 13.00 | 26.48 | 11.81 |

The figures of the rows and of the compared point are listed below.

| Figure | tt | ss_cold | ff_hot | ss_hot | ss_cold_bcs |
|---|---|---|---|---|---|
| DAC full scale, band 0 and band 1 (mA) | 28.37, 32.63 | 20.43, 22.69 | 36.06, 41.43 | 23.33, 26.37 | 22.21, 25.17 |
| usable codes | 15 | 11 | 16 | 7 | 16 |
| usable codes cover (GHz) | 19.60 to 28.21 | 19.18 to 27.76 | 20.06 to 28.40 | 20.15 to 27.36 | 20.64 to 29.09 |
| code_overlap_mhz | 419.35 | 156.86 | 656.26 | -359.61 | 359.31 |
| least overlap between (band, bank) | 0, 6 and 0, 5 | 0, 6 and 0, 5 | 0, 6 and 0, 5 | 0, 0 and 1, 0 | range end and 0, 7 |
| point setting (band, bank, vtune) | 0, 1, 0.447 V | 0, 1, 0.496 V | 1, 4, 0.707 V | 0, 1, 0.673 V | 1, 5, 0.541 V |
| model needed code | 9.45 | 10.98 | 19.83 | 13.24 | 20.44 |
| model code, transistor code | 9, 9 | 10, 11 | 19, 31 | 13, 13 | 20, 21 |
| model swing, transistor swing (V) | 1.272, 1.248 | 1.238, 1.283 | 1.286, 1.229 | 1.290, 1.298 | 1.284, 1.296 |
| model output, transistor output (GHz) | 95.99, 96.06 | 96.04, 96.23 | 96.00, 95.48 | 96.01, 96.38 | 96.01, 95.65 |
| model p4, transistor p4 (dBm) | -21.22, -23.11 | -23.12, -23.29 | -19.07, -17.74 | -20.23, -21.60 | -23.47, -24.65 |
| p4_error_db | 1.887 | 0.169 | 1.324 | 1.366 | 1.182 |
| drive law exponent b, band 0 and band 1 | 0.460, 0.423 | 0.557, 0.507 | 0.322, 0.262 | 0.466, 0.532 | 0.570, 0.615 |
| worst calibration run off the drive law (%) | 1.31 | 0.33 | 0.72 | 5.64 | 1.12 |
| network_error_db (1.1 to 1.5 V) | 0.969 | 0.650 | 1.552 | 0.635 | 0.575 |
| tank Q, loaded | 5.81 | 6.24 | 4.13 | 5.84 | 4.30 |
| noise factor F | 11.65 | 11.36 | 18.28 | 10.27 | 17.55 |
| flicker corner (MHz) | 1.23 | 1.32 | 1.51 | 1.48 | 1.58 |
| pn_10mhz_dbc, fourth harmonic | -105.02 | -105.91 | -101.42 | -104.85 | -103.21 |

code_overlap misses its limit at ss_hot only. There band 1 searches unrailed in bank 0 alone, and band 0, bank 0 ends 359.61 MHz below its bottom (note on the band plan). At the other corners the least overlap lies inside band 0, between banks 6 and 5 where the MSB steps, or at the bottom of the range at ss_cold_bcs. At ff_hot the compared point fell on band 1, bank 4, the usable code nearest mid-range at 24 GHz, and the transistor search there ended at code 31 where the model needed 19.83; the p4 figures still agree within 1.32 dB, because the swing is near the target at both codes. The split of the error below was made on the runs of commit 51af141, before the band plan, and was not repeated.

model_agreement held at every corner in those runs too, with 1.73 dB the worst. The error splits into three parts, found by handing the mixing model the transistor point's own end waveform and then the model's end waveform at the point's swing and vtune (the bench's `point.raw` post-processed by hand, not part of the bench). They are listed below in dB of p4, model less transistors.

| Part | tt | ss_cold | ff_hot | ss_hot | ss_cold_bcs |
|---|---|---|---|---|---|
| mixing, with the point's own ends | +0.64 | +0.22 | +0.42 | +0.70 | +1.15 |
| mixing and the model's end waveform | +0.52 | +0.26 | +0.44 | -1.63 | +1.05 |
| all, the model at its own code and swing | +1.05 | +1.55 | +0.93 | -0.59 | +1.73 |

The rest is the swing. At tt, ff_hot and ss_cold_bcs both searches end on the same code, and the drive law reads the swing there 1.5 to 1.9 % high. At ss_cold the law reads code 16 at 1.298 V against the transistors' 1.304 V, which lies just above the target, so the transistor search ends one code lower, 3 % lower in swing. Near the target each percent of swing moves p4 by about 0.4 dB (tt, band 0, bank 0, codes 10, 16 and 22 in the hand runs of section 2). At ss_hot the point sits at the top of vtune (0.93 V), beyond the calibration runs (0.85 V at most). There the law needs code 18.24 where the transistors cross the target between codes 16 and 17, and the end waveform's plane carries the 2nd harmonic to 7.0 % against the point's 3.9 %, so the two errors cancel to 0.6 dB.

The planted fault `tests/faults/inductor_inner_typo.patch` (the inner section read as 2 pH for 20 pH) was applied to a scratch copy of commit 165fbdf (band 0 then at 0.75 of full scale) and the model bench run at ss_cold_bcs (`signoff sim signoff/hasquad.toml model --corner ss_cold_bcs`). code_overlap read -858.09 MHz, with the lowest usable code starting above 21.0 GHz, so spec:code_overlap fails as the fault expects. Because the row is open at ss_hot, signoff cannot judge that fault entry; the same patch is also aimed at tuning_low, which it fails at ss_cold_bcs.

## 6 Sweep

`make sweep` runs the model bench at the five corners one after the other, then prints p4 from 84 to 108 GHz in 0.5 GHz steps. For each frequency it takes the usable code that reaches it at the target swing with vtune nearest mid-range, predicts the searched code and its swing as for the compared point, and prints p4 there. A frequency that no usable code reaches is printed as a failure and fails the target. The sweep step alone was run on the parameters of the CI run of section 5 (`python3 benches/model.py sweep` on its five model folders), as summarised below. It exits 1, because of the failures at ss_hot.

| Corner | Points with a value | Not reached or failed (GHz) | Lowest p4 (dBm) | At (GHz) | Highest p4 (dBm) |
|---|---|---|---|---|---|
| tt | 49 | none | -23.59 | 102.0 | -19.63 |
| ss_cold | 49 | none | -24.17 | 100.5 | -20.26 |
| ff_hot | 49 | none | -22.58 | 84.0 | -18.77 |
| ss_hot | 35 | 101.5 to 108.0 | -21.07 | 99.0 | -19.05 |
| ss_cold_bcs | 49 | none | -27.39 | 104.0 | -22.65 |

At ss_hot the points from 101.5 GHz up fail: the lower ones fall in the gap between the bands, and above it band 1 has only two calibration runs near the target, too few for the model's end waveform, so the model gives no figure there. The plot in the datasheet marks them.

## 7 Not done

- The drive law and the end waveform are fitted on eight oscillator runs a corner. They carry bank and vtune effects that the AC runs miss only as far as a frequency term and a plane in vtune take them up.
- The channel law has no charge, and the network is reduced to one common node at the four sources. The network checks drive pure sines, and the model falls short of them as the swing grows (1.6 dB at ff_hot at 1.5 V).
- The transistor search decides on the swing in short runs from the kicks, not on the comparator at the engine's timing, so the detector's offset is not part of the comparison.
- Phase noise is estimated at one point from `.noise` at the DC operating point, not from a periodic analysis.

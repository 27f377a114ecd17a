# Second and sixth harmonics under mismatch

The spurs row asks for the 2nd and 6th harmonics at least 15 dB below the 4th in each of ten fixed-seed mismatch samples of the mismatch bench at tt (96 GHz setting: band 0, bank 0, vtune 0.82 V, code 8). At commit 71e6c6d only 2 of 10 samples met it. The worst was -2.51 dB (sample 9, with 11.0 degrees of I/Q error and a Q/I amplitude ratio of 1.30) and the best 31.5 dB. Every sample but the best was limited by the 2nd harmonic, and a sample reached 15 dB only within about 1.5 degrees of quadrature.

## 1. Contributions

Each group was given one deterministic 1-sigma offset on tt without mismatch, because turning a group's mismatch off with `mm_ok=0` moves the draws of every later instance. The deck is the one that signoff runs for the mismatch bench (`signoff sim signoff/hasquad.toml mismatch --corner tt --samples 0`, commit 71e6c6d, schematic), copied to a scratch folder with one edit a run. The figures come from `operating_point` over the last 2 ns, as in the bench's post script. The offsets follow the kit's mismatch figures:

- npn13G2 draws one area factor of 10 % per instance, applied as Nx from 6 to 6.6 (and 1 to 1.1 for a follower).
- sg13_lv_nmos draws Vt with 3.9 mV um / sqrt(W L), applied by a DC source in series with the gate. It also draws L with an absolute sigma of 2 nm per instance, which is 1.5 % of a 0.13 um channel, so the coupling devices and the tail bit had an L step of 2 nm as well.
- cap_cmim draws 1 % / sqrt(area in um^2), applied as a step in w.
- rppd draws width with an absolute sigma of 10 nm, applied as w from 0.5 to 0.51 um.

The next table gives the result of each offset. Rejection is p4 less p2 and p4 less p6 at the load.

| Group | Instance | 1-sigma offset | I/Q error (deg) | Q/I | 2nd below 4th (dB) | 6th below 4th (dB) |
|---|---|---|---|---|---|---|
| none | | | 0.036 | 1.0005 | 49.7 | 71.3 |
| core npn13G2, one | XQip | Nx 6 to 6.6 | -1.008 | 1.0031 | 18.0 | 42.1 |
| core npn13G2, one pair | XQqp, XQqn | Nx 6 to 6.6 | 1.636 | 0.9860 | 13.4 | 37.0 |
| coupling device, Vt | XK1 | 1.91 mV | -0.079 | 0.9984 | 33.6 | 59.2 |
| coupling device, L | XK1 | +2 nm | 0.137 | 1.0002 | 32.3 | 64.5 |
| varactor, Vt | XVip | 1.74 mV | 0.182 | 1.0024 | 34.8 | 54.0 |
| bank switch (off), Vt | XSi2 | 1.35 mV | -0.006 | 0.9996 | 59.2 | 74.1 |
| band switch (off), Vt | XSwi | 0.62 mV | 0.039 | 1.0005 | 48.9 | 69.3 |
| bank MIM | XCi2p | w +0.15 % | 0.011 | 1.0002 | 60.9 | 80.3 |
| base-coupling MIM | XCcip | w +0.30 % | -0.088 | 0.9981 | 41.4 | 59.5 |
| base resistor | XRbip | w +10 nm | 0.116 | 1.0016 | 38.6 | 59.3 |
| tail DAC bit, Vt | xtail_i xm3 | 0.61 mV | 0.733 | 1.0140 | 22.3 | 41.9 |
| tail DAC bit, L | xtail_i xm3 | +2 nm | -2.437 | 0.9540 | 11.9 | 31.6 |
| detector follower | xdet xqip | Nx 1 to 1.1 | -0.795 | 0.9896 | 21.9 | 42.5 |

The largest contributor is the length of the tail DAC bit that is on (xm3 at code 8). The two tails run from one vbn with their drains near 0.12 V, so a 2 nm longer channel in one of them changes its core's swing by about 4 % and its frequency through the amplitude-dependent capacitances. Summed over instances as independent draws, the tails give about 3.5 degrees of the I/Q error sigma, the four core npn13G2 2.0 degrees, the four followers about 1.6 degrees (the dummy pair taken as equal to the measured follower) and the tail Vt 1.0 degree. Everything else adds less than 0.6 degree together. The estimate of 4.5 degrees agrees with the 5.0 degrees of the ten samples. The switches, the bank MIMs and the varactors hardly matter at this setting.

## 2. Changes

The tail DAC and the detector followers are outside the core, so the core takes two changes.

- Each side of each cross-coupled pair is six Nx=1 instances (XQip1 to XQqn6) in place of one Nx=6. A 1-sigma step on one of the six gave -0.25 degree, so the pairs' share of the sigma falls from 2.0 to about 1.2 degrees. At the bench's setting without mismatch the frequency drops 0.3 % and p4 by 0.03 dB.
- The output network takes the 2nd harmonic out of the load. After the 0.3 pF block (XCout), a parallel trap at 48 GHz sits in series with the load (XCtrap, 110 fF, with 100 pH) and a series trap at 48 GHz shunts the load (XCshunt, 110 fF, with 100 pH). The inductors are lumped in hq_output_inductor with a Q of 15 at 48 GHz.

A trap alone at one side was not enough. The output network changes the I/Q error as well, because the combining node's load at 2f and 4f acts back on the coupling devices. On the tail L step of three sigma (-7.5 degrees), a series-only trap gave -8.9 degrees and 16.5 dB, a shunt-only trap -14.0 degrees and 19.7 dB, and a shorted 2nd harmonic at cmb -13.0 degrees. The pair of traps gave -9.1 degrees, 47.7 dB on the 2nd and 21.5 dB on the 6th, and raised p4 by 1.9 dB, because the shunt trap is inductive at 96 GHz.

The traps are fixed at 48 GHz, so their rejection at the band ends was checked on the same three-sigma tail step at band 0, bank 6 and band 1, bank 1 (code 16, vtune 0.6 V, scratch decks, schematic). The 2nd harmonic went from 12.3 to 30.3 dB below the 4th at 83.4 GHz and from 5.5 to 31.3 dB at 106.6 GHz, and p4 without mismatch rose by 0.2 and 1.9 dB.

## 3. Attempts

The next table gives the ten samples of the mismatch bench at tt with each attempt (`signoff sim signoff/hasquad.toml mismatch --corner tt`, schematic). Any added instance moves the draws of every later instance, so each attempt has its own ten samples. p4 is the bench's figure without mismatch (`--samples 0`).

| Attempt | Change | Samples met | Worst (dB) | Best (dB) | I/Q error range (deg) | p4 at tt (dBm) |
|---|---|---|---|---|---|---|
| none | commit 71e6c6d | 2 of 10 | -2.51 (sample 9, 2nd) | 31.5 | -5.6 to 11.0 | -25.17 |
| 1 | pairs split and output traps | 10 of 10 | 17.21 (sample 4, 6th) | 46.6 | -12.0 to 14.7 | -23.27 |
| 2 | base resistors and band clamps alone, no split or traps | 3 of 10 | 4.54 (sample 3) | 25.8 | -2.9 to 4.6 | |
| 3 | attempt 1 with the base resistors and band clamps, bench at vtune 0.70 V | 10 of 10 | 30.11 (sample 6) | 54.2 | -2.0 to 3.3 | |
| design | attempt 3 with the AC-coupled varactor gates, bench at vtune 0.39 V | 10 of 10 | 34.30 (sample 2) | 49.5 | -1.8 to 2.3 | |

Attempts 2 and 3 carry the base resistors that select the quadrature sense (note on the quadrature sense). They feed each tank from the other in phase with its own swing, and the I/Q error sigma of their own ten samples is 2.2 degrees with them alone and 1.5 degrees with attempt 1 added, against 5.0 degrees before. The design is attempt 3 with the varactor gates AC-coupled and biased below VDD (note on the device stress). The mismatch bench runs at vtune 0.39 V, where the fourth bench finds 96 GHz at tt with band 0, bank 0 and code 8 (fourth, tt, 96 GHz point, schematic, working tree of 71e6c6d). There p4 is -23.55 dBm without mismatch.

With attempt 1 every sample is limited by the 6th harmonic, and the 2nd lies 40 to 77 dB below the 4th. The I/Q error spread did not shrink (7.5 degrees sigma against 5.0), partly because the new samples drew larger tail differences (Q/I of 1.30 and 0.80) and partly because the output network raises the I/Q error per unit of mismatch by about 20 %. The worst sample holds 15 dB on the 6th at 14.7 degrees with 2.2 dB to spare.

The next table compares attempt 1 with the figures of the README's results table (commit 2e8a472) on the fourth bench at 96 GHz and the tuning bench, both at tt on the schematic.

| Figure | Limit | Commit 2e8a472 | Attempt 1 |
|---|---|---|---|
| p4 at 96 GHz (dBm) | at least -28 | -25.56 | -23.59 |
| I/Q error at 96 GHz (deg) | at most 3 | 0.024 | 0.028 |
| supply power at 96 GHz (mW) | at most 46 | 20.45 | 20.42 |
| tuning_low (GHz) | at most 21.0 | 19.887 | 19.855 |
| tuning_high (GHz) | at least 27.0 | 28.755 | 28.728 |

The fourth bench chose band 0, bank 0 and code 8, the setting of the mismatch bench, with vtune at 0.760 V in place of 0.82 V because the split pairs lower the frequency by 0.3 %.

## 4. Band ends

The spurs row runs the mismatch bench at the 96 GHz setting only, where the output traps sit on the 2nd harmonic. `make mismatch-ends` runs the same deck at the 84 and 108 GHz settings of the fourth bench, outside CI: `make check` does not reach it. Each setting is one `signoff sim signoff/hasquad.toml mismatch --corner tt` with `--at` entries that set the deck's band, bank, code and vtune parameters, so the ten samples and their seeds are those of the spurs row. The target prints each sample's figures and writes the runs into build/mismatch-ends/.

The two runs of the target are these, one after the other, each with three jobs at a time:

    signoff sim signoff/hasquad.toml mismatch --corner tt -j 3 --out build/mismatch-ends/f84 \
        --at band=0 --at bank2=1 --at bank1=1 --at bank0=0 --at vtune_v=0.4605 \
        --at code4=1 --at code3=0 --at code2=1 --at code1=0 --at code0=0
    signoff sim signoff/hasquad.toml mismatch --corner tt -j 3 --out build/mismatch-ends/f108 \
        --at band=1 --at bank2=0 --at bank1=0 --at bank0=1 --at vtune_v=0.4742 \
        --at code4=1 --at code3=0 --at code2=0 --at code1=0 --at code0=0

The first run used the settings that the fourth bench calibrated at tt on the working tree of 5a8605a with the DAC full scale that follows the band and the former detector offset of 0.098 V, with the blocks as schematics and the extracted core. The 108 GHz setting of the target has since moved to code 16 (below):

| Setting | Band | Bank | vtune (V) | Code |
|---|---|---|---|---|
| 84 GHz | 0 | 6 | 0.4605 | 20 (10100) |
| 108 GHz, first run | 1 | 1 | 0.4664 | 15 (01111) |

The run of 2026-12-21 (`make mismatch-ends`, same working tree, blocks as schematics with the extracted core, on a machine shared with other work) met the spurs row in all ten samples at both settings. The 84 GHz setting took 278 s and the 108 GHz setting 361 s. At 84 GHz the worst sample keeps 26.432 dB, 11.4 dB above the limit of 15 dB. The 2nd and 6th harmonics limit five samples each, and the two worst samples are the two with the largest I/Q error. At 108 GHz the worst sample keeps 35.735 dB and has the largest I/Q error, and the 2nd harmonic limits six samples. The fundamental lay between 20.966 and 21.025 GHz at the 84 GHz setting and between 26.956 and 27.035 GHz at the 108 GHz setting.

The next table gives the samples at 84 GHz. Limited by names the harmonic nearer the 4th, which sets the rejection.

| Sample | h26_rejection_db | Limited by | iq_error_deg | p4_dbm |
|---|---|---|---|---|
| 1 | 28.259 | 6th | -3.354 | -22.019 |
| 2 | 35.576 | 2nd | 1.238 | -22.757 |
| 3 | 37.642 | 6th | -0.629 | -22.086 |
| 4 | 35.102 | 6th | 1.210 | -23.797 |
| 5 | 33.812 | 2nd | -1.626 | -22.595 |
| 6 | 30.265 | 2nd | 2.586 | -21.654 |
| 7 | 29.275 | 2nd | 2.391 | -23.463 |
| 8 | 26.432 | 6th | -3.201 | -22.802 |
| 9 | 37.386 | 2nd | 0.661 | -23.875 |
| 10 | 33.624 | 6th | 1.740 | -22.726 |

The next table gives the samples at 108 GHz.

| Sample | h26_rejection_db | Limited by | iq_error_deg | p4_dbm |
|---|---|---|---|---|
| 1 | 35.735 | 2nd | -3.106 | -20.723 |
| 2 | 42.920 | 2nd | 1.155 | -21.039 |
| 3 | 44.445 | 6th | 1.151 | -21.248 |
| 4 | 38.072 | 6th | 1.866 | -22.424 |
| 5 | 48.275 | 2nd | -0.635 | -21.504 |
| 6 | 41.200 | 2nd | 1.502 | -20.768 |
| 7 | 40.353 | 2nd | 1.285 | -22.118 |
| 8 | 60.328 | 6th | 0.055 | -21.910 |
| 9 | 43.443 | 2nd | 0.738 | -22.383 |
| 10 | 47.660 | 6th | 0.699 | -21.888 |

The next table sums up both settings against the spurs row. Sigma is over the ten samples.

| Setting | Samples met | Worst (dB) | Best (dB) | I/Q error range (deg) | I/Q error sigma (deg) | p4 range (dBm) |
|---|---|---|---|---|---|---|
| 84 GHz | 10 of 10 | 26.432 (sample 8, 6th) | 37.642 | -3.354 to 2.586 | 2.19 | -23.875 to -21.654 |
| 108 GHz | 10 of 10 | 35.735 (sample 1, 2nd) | 60.328 | -3.106 to 1.866 | 1.45 | -22.424 to -20.723 |

With the detector offset refitted to 0.090 V, the fourth bench at tt calibrates the 108 GHz point on code 16 (10000) at vtune 0.4742 V, and the target now holds that setting. Its run (`signoff sim signoff/hasquad.toml mismatch --corner tt -j 3` with those `--at` entries, the committed tree of the band-following full scale, blocks as schematics with the extracted core) met the spurs row in all ten samples, with 30.791 dB at worst. On code 16 the MSB device alone carries each tail, so its length draw sets the I/Q error, which spread over -5.788 to +4.402 degrees, against -3.106 to +1.866 degrees on code 15, where four devices share the current. The next table gives its samples.

| Sample | h26_rejection_db | p2_dbm | p6_dbm | iq_error_deg | p4_dbm |
|---|---|---|---|---|---|
| 1 | 30.791 | -50.526 | -51.173 | -5.788 | -19.735 |
| 2 | 37.148 | -57.301 | -57.283 | 2.492 | -20.136 |
| 3 | 41.866 | -62.482 | -61.412 | -1.211 | -19.547 |
| 4 | 41.077 | -61.649 | -63.542 | 1.515 | -20.572 |
| 5 | 36.926 | -57.503 | -57.348 | -2.453 | -20.422 |
| 6 | 34.525 | -54.101 | -57.150 | 3.648 | -19.577 |
| 7 | 31.271 | -52.409 | -55.500 | 4.402 | -21.138 |
| 8 | 31.562 | -52.795 | -52.111 | -4.355 | -20.549 |
| 9 | 39.644 | -60.577 | -68.646 | 1.437 | -20.933 |
| 10 | 35.730 | -56.002 | -57.335 | 3.275 | -20.271 |

## 5. Open points

The tail DAC bits stay the largest source of I/Q error. Each bit is one instance at L = 0.13 um, so it takes the kit's full 2 nm length draw. Splitting each bit into separate instances, or a longer channel, would shrink the I/Q error at its source and give the 6th harmonic more margin.

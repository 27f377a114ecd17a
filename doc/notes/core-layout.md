# Core layout

The oscillator core hq_core is drawn by a KLayout script from the kit's PCells (sg13_lv_nmos, cap_cmim, rppd, ptap1) and the npn13G2 cell of the kit's primitive library. It is wired with rectangles and via stacks that the script computes from the placement. Every instance of the schematic is drawn at its schematic size. The schematic no longer holds cparasitic wire loads, because extraction supplies that capacitance. `make layout` writes the GDS, runs `signoff extract` on it and writes the netlist that every bench simulates, which is that extraction with its MOS fingers merged (section 4.6).

## 1. Floorplan

The Q oscillator is drawn as one half cell on the right, and the I oscillator is the same cell mirrored about the vertical axis. The coupling network sits on that axis. Each half is close to symmetric about the horizontal axis, with the positive tank end on a TopMetal1 bus above and the negative end on a bus below. The groups are placed as follows, from the middle outward:

| Group | Placement |
|---|---|
| Coupling XK1 to XK4 | one column on the axis, each device taking one end of each core |
| Varactors | next to the drops, each beside its own bus |
| Varactor coupling MIMs Cv | beside each varactor, across its bus |
| Varactor gate resistors Rv | from the outer edge of each Cv outward, past the sense feeds |
| Capacitor banks | three strips, MIM pairs on the buses, switch and channel resistors between them |
| Cross-coupled pairs | twelve npn13G2 in two rows, Cc on the buses, bias resistors above the bus |
| Band switch | outermost, the two 73 um MIMs above and below the 300 um switch |
| Output network | below the coupling column, next to cmb |
| Sense resistors | above and below the coupling column, at the tank end that feeds each |
| Divider and Cvb | Rvt above the vdd line on the axis, Rvb and Cvb below the output network |
| Substrate ties | one in the middle of the coupling column, one beside each bank switch, and four on each half's ground line, three below the band switch and one past its channel resistors |

Each tank bus ends in a drop to the coupling column, at 5 um from the axis for the positive ends and 10 um for the negative ends. A coupling device reaches one drop on each side with its drain and gate bars, and the two runs from one tank end are the same length. XK1 and XK3 join the two positive and the two negative ends, and XK2 and XK4 cross between them. The source taps s1 to s4 are labelled on the source bars.

Each varactor gate reaches the bottom plate of its coupling MIM through a Metal5 tab of under 3 um. The MIM lies across the bus, so its top plate is part of the bus and the tank end needs no wire of its own. The gate resistor starts at the outer edge of the bottom plate and runs away from the core, under the sense feeds and the vdd line, to a vbv line on Metal3. The upper and lower vbv lines are joined once, on Metal4 along the axis between the drops. The link leaves the axis above the output network and passes it on the Q side, between the cmb and shunt MIMs. The upper divider resistor hangs from the vdd line beside the link. The lower divider resistor and the reservoir Cvb sit below the output network, and take vss from the bottom plate of the shunt trap MIM. The divider resistors are drawn as strands in series, which LVS merges into one device.

The sizes of the varactors and of their gate bias are kept in one table at the head of the script. The banks, the pairs and the band switch move outward with the width of Cv, and the vbv lines move outward with the length of Rv and Cvb.

![Layout of hq_core, the I half on the left and the Q half on the right](../hq_core_layout.png)

The picture is drawn by `layout/plot.py` from the GDS of the run in section 3.

## 2. Matching

Each side of a cross-coupled pair is six Nx=1 instances. They are placed in two rows of six in the order p n p n p n over n p n p n p, so both halves have the same centroid. The emitter and base lines run along each row on Metal3, and the two collector lines on Metal3 and Metal5, so the collectors do not couple side by side. The rows are joined at their ends on Metal4. The I and Q sides are exact mirror images.

## 3. Results

The figures below come from `signoff run signoff/hq_core.toml` in the CI run of 2026-12-20 on commit ba8be42, with the tuning bench on the extracted layout (capacitance only, fingers merged as in section 4.6), after the changes of sections 4.7 and 4.8. The varactor section of the schematic has 10 um varactors in two fingers, Cv of 16 um by 16 um, Rv of 40 um, Rvt of 46 um, Rvb of 146 um and Cvb of 20 um by 20 um, all rppd 0.5 um wide, and Cc is 4 um by 4 um. The run ended SIGNOFF PASS.

| Figure | Value |
|---|---|
| DRC errors (kit KLayout deck) | 0 |
| LVS | matched |
| Area | 60,522 um² |
| Wiring capacitance (wiring_fF) | 935 fF |
| tuning_high at tt, ss_cold, ff_hot | 28.82, 28.58, 29.02 GHz (limit 27 GHz) |
| f_low of the same runs (band 0, bank 7, vtune 0.15 V) | 20.05, 19.86, 20.33 GHz |

Before the I/Q balance and the larger Cc, with the fingers merged, the same configuration gave tuning_high of 29.45, 29.10 and 29.77 GHz and f_low of 20.30, 20.00 and 20.62 GHz, with 915 fF of wiring (run on the working tree of 201acbc).

That layout, simulated with each MOS finger as a device of its own, as Magic writes it, gave tuning_high of 27.59, 27.24 and 27.91 GHz and f_low of 19.55, 19.26 and 19.85 GHz (`signoff run signoff/hq_core.toml -j 3` on commit 71e6c6d's working tree). Sections 4.3 and 4.5 were measured on netlists of that kind.

The extracted tank ends carry about 23 to 25 fF of wiring, the collectors about 10 fF and the bases 26 to 28 fF (figures read on the layout with 20 um Cv, section 4.5, whose floorplan is the same). The schematic budgets 20 fF and 8 fF for the first two and nothing for the bases. Each varactor gate node carries about 11 fF, most of it the bottom plate of Cv to the substrate. vbv carries 0.4 fF to cmb and 0.2 fF to each positive tank end.

Before the gate bias was added, the same run gave an area of 54,921 um², 790 fF of wiring and tuning_high of 27.55, 27.39 and 27.72 GHz. The core is wider because Cv sits between the varactors and the banks, so each tank bus and each base feed is longer.

## 4. Failures met

### 4.1 DRC

The first DRC run failed six rules.

- Cnt.g (32). The poly bar that joins the gates ended at the outer gate edges, so the outer contacts overhung it by 15 nm. The bar now extends 0.14 um past the outer gates.
- M1.b (18). Via stack pads 0.5 um tall on the 0.4 um terminal bars left 50 nm notches beside the next finger. Metal1 pads are now 0.4 um tall.
- TM1.b (29). TopMetal1 connections narrower than the top plates of the bank MIMs left notches of under 1.64 um against the bus. The PCell insets TopMetal1 by an amount that changes with the size, so the script reads the plate width from the PCell and draws each connection at that width.
- EXTB.b and Sal.b (2 each). Two base resistors were 0.3 um apart. Their pitch is now 1.4 um.
- LU.b (4). The coupling devices were more than 20 um from a substrate tie. A tie now sits in the middle of the coupling column.

### 4.2 LVS

The first LVS run did not compare, because the schematic held the ideal cparasitic wire loads, which signoff refuses. The layout was then matched against the schematic without them, and LVS matched at the first comparison. The schematic has since lost those loads.

### 4.3 Tuning

The first clean layout gave tuning_high of 26.60 GHz at ss_cold (26.65 at tt, 26.83 at ff_hot), against 28.24 GHz at ss_cold on the schematic. Scratch runs of the ss_cold deck with parts of the extracted capacitance removed showed where it went. With all wiring capacitance removed the core reached 30.25 GHz, and with only that of the tank ends removed 28.70 GHz. Removing that of the collectors gave 27.01 GHz, and that of the bases only 26.65 GHz.

Cause. The sense resistors sat beside the bases, so 60 to 110 um of feed from each tank end crossed the core, two of them through the middle next to each other and next to the vdd line. That left 27 to 34 fF on each tank end, 4.5 fF of it to vdd and 3.8 fF between qp and qn. The two collector lines of each row ran side by side on Metal3, 0.4 um apart, with 8.7 fF between them.

Fix. The sense resistors now sit at the tank ends, and the long feeds are on the base side, where their capacitance reaches the tank only through Cc. The second collector line moved to Metal5. This gave the figures quoted at the end of section 3 for the core before the gate bias. The base wiring rose from about 20 fF to 25 fF, which lowers the Cc divider. Even so, swing_high at ss_cold was 1.05 V on that layout, against 0.86 V on the first one.

### 4.4 Varactor gate bias

The gate bias was first drawn at the sizes of section 3. DRC and LVS passed at the first run. In that first layout the vbv link ran straight down the axis under the output MIM, and Cvb sat 2.5 um below it. Extraction gave vbv 1.80 fF to trap and 0.67 fF to cmb. The link now leaves the axis above the output network and passes it between the cmb and shunt MIMs, and Cvb sits 5 um below the output MIM. That leaves 0.16 fF to trap and 0.41 fF to cmb. With 16 um Cv the two Cv of one half, one above and one below the middle, are 11 um apart. The larger Cv of sizing attempt 1 came within 3 um, with 2.3 fF between qp and qn, so the script moves Cv 1.5 um further out when it is taller than 18.5 um.

### 4.5 Tuning with the gate bias

The varactor stress fix was first sized on the schematic with 15 um varactors in three fingers, Cv of 20 um by 20 um, Rvt of 48 um and Rvb of 144 um (note on varactor gate stress, sizing attempt 1). Drawn at those sizes, DRC and LVS passed, with 62,088 um² and 934 fF of wiring, but tuning_high on the extracted layout was 26.81, 26.50 and 27.10 GHz at tt, ss_cold and ff_hot, against 28.47 GHz at ss_cold on the schematic.

Cause. Each gate node carries 10.8 to 11.8 fF of wiring that the schematic does not have, most of it the bottom plate of Cv. Cv is several times the varactor capacitance, so most of that capacitance appears across the tank in series with Cv. A scratch copy of the ss_cold deck with all capacitance of the four gate nodes removed (44.7 fF in all) gave 27.12 GHz, against 26.50 GHz with it, so layout alone could not recover the range. The same experiment at the sizes of section 3 gave 27.68 GHz against 27.24 GHz.

Fix. The schematic went back to the first sizing, 10 um varactors with Cv of 16 um by 16 um (sizing attempt 2 of the stress note), which the layout passes with the figures of section 3. The bottom plate of Cv is part of the device, and placing the MIM the other way round would put its plate capacitance on the tank end instead, where it counts in full.

### 4.6 Extracted fingers

The extracted core first went into every bench of `signoff/hasquad.toml` as Magic writes it. The fourth bench then found no band and bank for 24 GHz at tt, and the start-up bench ran past its 30 minutes.

Cause. Magic writes each finger of a multi-finger MOS as a device of its own, so the core had 224 sg13_lv_nmos instances where the schematic and the PCells have 20 multi-finger devices. The kit's PSP model does not give a single-finger device 1/n of an n-finger one. In an AC run at tt and 24 GHz, one 32 um coupling device of eight fingers had 15.0 fF on its drain (gate at 1.2 V, drain at 1.2 V, source at 1.0 V) and 18.3 fF on its gate (gate at 0 V). Eight 4 um devices of one finger each, with the same summed drain and source areas and perimeters, had 20.6 fF and 29.4 fF. In a 2 ns run of band 0, bank 0, vtune 0.60 V and code 16 at tt, the core as Magic writes it oscillated at 22.42 GHz, and with every group merged at 23.86 GHz. Leaving one group split at a time lowered that by 0.90 GHz for the coupling devices, 0.29 GHz for the bank switches, 0.26 GHz for the band switches and 0.09 GHz for the varactors. The split netlist also cost 15.3 ms a time point against 9.6 ms merged, in runs of that deck side by side with the same load.

Fix. `make layout` runs `signoff extract` and then `layout/fingers.py`, which writes each group of fingers with the same gate, bulk, width, length and pair of channel nets as one device with ng fingers, the way the schematic and the PCell write it. Drain and source areas and perimeters are summed on the net of each finger's terminal. Capacitors, resistors and bipolars are copied unchanged, so the merged netlist holds all of Magic's wiring capacitance. Both configurations name it as the core's `extracted` netlist, which signoff matches against the schematic. With it, the layout of that time gave tuning_high of 29.45 GHz and f_low of 20.30 GHz at tt (section 3), within 0.5 % of the schematic with its former wire loads, whose tuning_high was 29.30 GHz and f_low 20.36 GHz at tt (CI run of 2026-12-20 on 49f2c9a).

Sections 4.3 and 4.5 were measured on split netlists. Their comparisons between layouts hold, but part of the loss that they put down to wiring came from the split fingers.

### 4.7 I/Q balance

With the fingers merged, the fourth bench on the drawn core stopped at its lock check at tt and 96 GHz (I/Q error 3.39 deg, Q over I 1.049), and at ff_hot it measured an iq_phase of 3.25 deg, against 0.014 deg or less on the schematic. The schematic is symmetric under the quarter turn of the ring (ip to qp to in to qn), and the drawn core was not.

The runs below hold band 0, bank 0, vtune 0.65 V and code 10 at tt for 5 ns after the bench's quadrature kicks, and read the I/Q error and Q over I over the last 20 periods. They are scratch runs of the core from the fourth bench's run folder, with the core's netlist swapped. "Symmetrised" replaces every wiring capacitor that touches the named nets by the mean over the four quarter turns of the ring, which keeps the total.

| Netlist | I/Q error, deg | Q over I |
|---|---|---|
| First layout, fingers merged | 4.56 | 1.087 |
| Same, 1.5 fF added between ip and in | 0.01 | 1.026 |
| XK1 moved 2.4 um up, XK3 2.4 um down | 2.69 | 1.063 |
| Same, every capacitor symmetrised | 0.01 | 1.000 |
| Same, capacitors on the bases symmetrised | 0.35 | 1.003 |
| Same, capacitors on the tank ends symmetrised | 2.07 | 1.052 |
| Shield between the two sense feeds of each pair | 1.91 | 1.052 |
| Shield also between the feeds and the Cv plates (drawn) | 0.31 | 0.997 |

Cause. Three asymmetries of the wiring, none of them in the mirrored halves:
- In the coupling column the gate bar of XK1 (qp) ran 0.43 um from the drain bar of XK4 (qn) for 7 um, which gave qp to qn 1.56 fF against 0.88 fF for ip to in. The two bars of in, on XK2 and XK3, faced each other, so in had 0.5 fF less to ground than qn.
- The sense feeds of each pair run side by side across the axis on Metal5: bip with bqn above the core, bqp with bin below. That gave 0.58 fF and 1.05 fF between the bases of the two cores.
- Each feed passes 2.7 to 4.4 um from the Metal5 bottom plate of the Cv of the half that it crosses, so the I bases took 0.22 fF from their own core's near gate, against the drive through Cc, and the Q bases 0.34 fF from the far gate, with it.

Fix. XK1 moved 2.4 um up and XK3 2.35 um down, so that XK3's gate bar meets the qn sense feed's via stack. A grounded Metal5 line runs between the two feeds of each pair, and a second one below both feeds across the core, between them and the Cv plates (vdd above the core, vss below). DRC and LVS pass, and the error is 0.31 deg in the same run.

### 4.8 Base drive of the drawn core

With the I/Q balance of section 4.7, the fourth bench at tt and 108 GHz calibrated code 31, the top of the DAC, and measured 64.2 mW against the 46 mW limit, where the schematic had needed code 15 and 35.2 mW (fourth job of the CI run of 2026-12-20 on 201acbc, which was not finished; its fourth figures equal those of the run on 49f2c9a). In the same scratch run as section 4.7, at band 1, bank 1, vtune 0.39 V and code 15 for 6 ns, the drawn core swung 0.99 V differential peak and the schematic 1.27 V. The tuning bench at tt and code 20 gave swing_low and swing_high of 1.46 and 1.40 V on the drawn core, against 1.61 and 1.53 V on the schematic in that CI run.

Cause. The drawn base lines, sense feeds and shields put about 27 fF on each base, which the schematic did not budget. Cc of 3.3 um by 3.3 um then divides the end swing by about 0.18 instead of 0.23, so the pair is driven less hard and the swing falls short of the target at any code in band 1.

Fix. Cc is now 4 um by 4 um in the schematic and in the layout (CC in the script). In the same run the drawn core swung 1.29 V with 4.2 um and 1.21 V with 3.8 um; with 4 um it swung 1.26 V at 26.79 GHz, and in band 0 the I/Q error was 0.47 deg with Q over I of 1.002. DRC and LVS pass. The larger Cc lowers the tank frequency by about 1 %.

### 4.9 Latch-up distance of the band switch

The kit's rule LU.b asks that every part of N+Activ outside NWell lie within 20 um of a substrate tie. The band switch is 61.5 um long, and its only tie sat 11.9 um past its outer end, so the inner 40 um of its channel were out of reach. The kit's KLayout deck, which `signoff run` uses, did not report it: the deck grows the ties by 20 um and flags an N+Activ shape only when no part of it touches that area.

Cause. The tie of the switch was placed with the channel resistors and was checked only by that deck.

Fix. Three more ties sit on the ground line 9.3 um below the middle of the switch, 20 um apart, starting 10 um from its inner end, so no part of the channel is more than 15.8 um from a tie. `layout/latchup.py` checks every part, with the deck's layers and its 0.5 um octagon steps, and `tests/test_latchup.py` runs it on the core that `make layout` draws. On the core it reports no part out of reach. Measured as the straight-line distance from points 0.1 um apart to the nearest tie (a scratch script on the GDS of this change, not kept), the nearest to the limit are the upper varactors at 19.5 um and the lower ones at 18.7 um, and the coupling devices at 17.4 um, all from the middle tie. The extracted netlist changes by 0.13 fF on each band switch node and 0.27 fF on vss. In the CI run of 2026-12-24 on a fresh clone of f27df78, which has these ties, `signoff/hq_core.toml` ended SIGNOFF PASS, with DRC and LVS clean, and `make check` ran `tests/test_latchup.py` with no part out of reach.

# rppd against the r3_cmc model's range

Every run on the present cells prints r3_cmc warnings that a voltage of an rppd resistor to its control node is greater than `vmax`. They name the detector's level shifts and the core's base and cross resistors. The resistors run well inside the model's range, and the warnings come from the first operating-point iterations, not from the solved circuit.

## 1. The kit's model

The kit's `rppd` (subcircuit in `resistors_mod.lib` under `libs.tech/ngspice/models`) is one r3_cmc instance, version 1.1.2, loaded from `r3_cmc.osdi`. Its third terminal is the control node, which the cells tie to vss. In the model's Verilog-A source, `vmax` is the "maximum voltage w.r.t. control node nc", with a default of 9.9e9 V. It appears only in two `$warning` statements, which fire when either end's voltage to the control node exceeds it. No equation reads it, so beyond `vmax` the model computes exactly as below it and only warns.

The kit's `res_rppd` card does not set `vmax`, so the threshold is 9.9e9 V. A scratch deck that held one rppd at 5e9 V and then at 2e10 V to its control node printed the warning only at 2e10 V. The card also sets `dfinf` to 1e-4 per root volt (the lowest value the model allows), `dp` to 1000 V and `ecrit` to 1000 V/um, which leave the depletion and velocity-saturation terms with no measurable effect. The resistor is then linear, with a temperature coefficient of 170 ppm/K and 35 ohm um of contact resistance at each end.

## 2. Where the warnings come from

Each warning is printed before the first transient point, during the initial operating point. In the detector_step run at ss_hot (`signoff sim`, schematic) the replica's level shift warned for both ends just before a singular-matrix note and dynamic gmin stepping. In a copy of the signoff deck of core_osc at ff_hot (drawn core) the warnings named two base resistors and two cross resistors, and the same log reports a NaN in the bipolars' temperature limiting function before the transient starts. Node voltages of the order of 1e10 V exist only in those diverging Newton iterates.

## 3. Resistance over the voltages seen

A scratch DC deck held each resistor at its working current or voltage and swept the voltage of its low end to the control node from 0 to 2 V, at the kit's res_typ, res_wcs and res_bcs sections and at -20, 27 and 85 C. The level shift (w=1u l=21u b=0) carried 100 uA, the base resistor (w=0.5u l=3u) 50 uA, and the cross resistor (w=0.5u l=3.6u) had 1.3 V across it. The table gives the resistance at 0 V. Over the sweep no resistance changed by more than 6.3 ppm, which is 3.5 uV of the level shift's 0.55 V.

| Section, temperature | Level shift, ohm | Base resistor, ohm | Cross resistor, ohm |
|---|---|---|---|
| res_typ, -20 C | 5430 | 1659 | 1962 |
| res_typ, 27 C | 5465 | 1663 | 1968 |
| res_typ, 85 C | 5522 | 1673 | 1981 |
| res_wcs, -20 C | 5966 | 1810 | 2143 |
| res_wcs, 27 C | 6005 | 1816 | 2151 |
| res_wcs, 85 C | 6067 | 1827 | 2166 |
| res_bcs, -20 C | 4894 | 1508 | 1780 |
| res_bcs, 27 C | 4926 | 1511 | 1786 |
| res_bcs, 85 C | 4976 | 1519 | 1796 |

The sweep covers what the resistors see in the benches. In probing copies of the detector_step deck (tt, ss_hot and ff_hot, schematic) both ends of the level shifts stayed between 0 and 1.29 V, from the supply ramp on. In the core_osc copy at ff_hot (1.32 V, 12 mA tails, drawn core) the bases swung from 1.20 to 1.45 V and the ends from 0.70 to 1.96 V, with at most 0.13 V across a base resistor and 0.67 V across a cross resistor.

## 4. What this changes

Nothing in the circuit depends on the warning. The level shift is a fixed resistance, so the detector's slope of 0.76 V of det minus ref per volt of swing near the trip (detector bench, tt, schematic) does not come from the rppd. One 20 um by 1 um sink on hq_bias has an output resistance of 21 to 31 kohm at 0.3 to 0.5 V of drain (DC scratch deck at tt, ss_cold, ff_hot and ss_hot). With the 5.5 to 6.1 kohm level shift, det therefore moves about 0.8 V per volt of hold, and the probing runs of detector_step read 0.82 to 0.83. The rest of the slope comes from the hold node, which follows the peak by less than one volt per volt (0.70 at tt between 0.64 and 0.88 V per side in the same probing run). The comment in cells/hq_detector.spice now gives this cause.

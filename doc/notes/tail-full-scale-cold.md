# Tail full scale at ss_cold below the plan's need

The plan expects up to 14 mA of tail current at ss_cold in band 1 and assumes the DAC stays within 0.10 V of saturation. In tail_step (schematic) code 31 gives 15.97 mA at tt but 11.75 mA at ss_cold, with the emitter node at 0.15 V.

Cause. At a drain voltage of 0.15 V the minimum-length sg13_lv NMOS is not in saturation whatever its width. DIBL and channel-length modulation set its current slope, and the 1 mA diode that sets vbn sits at a drain voltage of about 0.6 V. A device sweep at ss_cold (16 mA at 0.3 V) showed that doubling the width, or a length of 0.5 um, raises the current at 0.15 V by less than 5 % relative to 0.3 V, at two to eight times the gate charge that upsets vbn.

Fix. None in this cut. The oscillator's emitter node averages higher than its DC level while it swings, so the bench figure is pessimistic. If the whole circuit rails at code 31 at ss_cold, the options are a larger full scale at tt, or a vbn leg whose reference device sits at the emitter voltage of a replica npn.

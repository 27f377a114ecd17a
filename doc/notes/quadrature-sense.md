# Both quadrature senses are stable

With the ring order ip, qp, in, qn (each gate on the phase 90 degrees after its drain) and 30 pH source inductors, core_osc at tt (band 0, bank 7, vtune 0.15) locks with I leading Q by exactly 90 degrees from kick = 1. From kick = -1 it settles, within 15 ns, to a second stable state with Q leading I by 54 degrees and unequal amplitudes (1.29 V and 1.03 V differential peak at 9 mA), and stays there for the 30 ns run. The fix of design-review finding DR7 (ring order and source inductors) therefore does not select the sense.

Variants tried on scratch copies of the cells, all at tt with kick = -1 and 9 mA tails: source inductors of 5, 15, 60 and 120 pH moved the second state only between -54 and -65 degrees. A series resistor in each coupling gate, which delays the gate by about 30 degrees at 150 ohm, did not help either. At 150 ohm both senses became clean quadrature locks with different cmb levels (0.85 V and 1.20 V), and at 300 ohm the second state still held near -77 degrees after 20 ns. The resistors also cost swing, so they were removed.

The cause is that the coupling network is nearly memoryless at 24 GHz, so the two senses are time mirrors of each other, and 30 pH against the channel resistance gives only a few degrees of asymmetry. This is open. The startup row, which runs from both kicks, will fail until a sense-selecting element is found.

# Tail bit switch too slow at ss_cold

The first tail DAC drove each bit gate from an inverter powered by vbn, a PMOS from vbn and an NMOS to vss. In tail_step at ss_cold (schematic) the bit 3 gate took about 2.5 ns to reach vbn, and the tail current was 3 % short of its final value one clock cycle after the step.

Cause. The PMOS sees a Vsg equal to vbn, about 0.62 V at ss_cold, which is barely above its threshold. A slow vbn recovery, partly from the vbn dip coupling through the gate-drain capacitance of the 1 mA PMOS source into its gate node, added to it.

Fix. A stacked NMOS pass, gated by the bit and by its twice inverted copy, now carries the first part of the charge, and conducts only while the pulldown is off. The gate of the PMOS mirror is held by a 1.2 pF MIM capacitor to vdd. The bench drives the bits from sg13g2_buf_4 cells, because a buf_1 loaded by two tails added about 0.3 ns. The error is now -0.72 % at ss_cold and -0.35 % at tt (tail_step, schematic).

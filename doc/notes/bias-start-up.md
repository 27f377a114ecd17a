# Bias start-up set by the mirror hold capacitor

In the first detector runs at tt (schematic), det and ref took about 20 ns after the supply ramp to reach their levels, with a 2.4 pF hold capacitor from the PMOS mirror gate to vdd and a 50 uA PMOS diode. Longer detector sinks (3 um) made it worse, because the 50 uA vbd diode then had to charge about 4 pF of sink gates. vbn, fed from the same mirror, waits as long, and the whole circuit has 50 ns from the ramp to lock.

Cause. The capacitor holds the mirror gate at vdd during the ramp, and only the diode current discharges it.

Fix. The PMOS diode runs at 100 uA (twice iref), the capacitor is 1.2 pF, and the sinks are 1 um long. As the comparator samples it, det minus ref settles within 1 mV of its final value 17.9 ns after the ramp at tt, 25.9 ns at ss_cold and 9.9 ns at ff_hot (detector, settle_start_ns, schematic). The cost is 50 uA of supply current and about 0.07 % of tail settling at ss_cold.

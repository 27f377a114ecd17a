# Bias start-up set by the mirror hold capacitor

In the first detector runs at tt (schematic), det and ref took about 20 ns after the supply ramp to reach their levels, with a 2.4 pF hold capacitor from the PMOS mirror gate to vdd and a 50 uA PMOS diode. Longer detector sinks (3 um) made it worse, because the 50 uA vbd diode then had to charge about 4 pF of sink gates. vbn, fed from the same mirror, waits as long, and the whole circuit has 50 ns from the ramp to lock.

Cause. The capacitor holds the mirror gate at vdd during the ramp, and only the diode current discharges it. The gate of the vbn source xpv adds to it.

Fix. The capacitor is 1.2 pF and the sinks are 1 um long. The PMOS diode first ran at 100 uA. When the vbn leg grew to 1.5 mA, xpv grew from 200 um to 300 um, and a scratch run of detector at ss_cold with the 100 uA diode gave settle_start_ns of 25.9. The diode now runs at 150 uA (three times iref), and det minus ref, as the comparator samples it, settles within 1 mV of its final value 17.9 ns after the ramp at tt, 17.9 ns at ss_cold and 13.9 ns at ff_hot (detector, settle_start_ns, schematic). The cost is 100 uA of supply current over a 50 uA diode.

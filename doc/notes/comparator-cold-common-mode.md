# Comparator common mode at the cold corner

At ss_cold (1.08 V, -20 C) the comparator bench gets only 2 of 4 decisions right at 0.70 V common mode, and its offset search there runs to the 20 mV end of its range (`comparator`, ss_cold, schematic). At 0.25 V it decides in 1.05 ns.

The cause is the PMOS input pair. With the gates at 0.70 V it has 0.38 V of source-gate voltage, and the sg13_lv_pmos threshold at ss and -20 C is about 0.55 V. A DC probe of one 8 um by 0.26 um input device carries 0.22 uA there, about 30 times less than the pair needs to regenerate within the 2 ns evaluation phase. Doubling the width moved the limit by less than 50 mV.

A scratch sweep at ss_cold gave these decision delays for a 2 mV input: 1.13 ns at 0.45 V, 1.38 ns at 0.50 V, 1.99 ns at 0.55 V and no decision from 0.60 V up. Down to 0.05 V the delay stays near 0.95 ns. The usable range at the cold corner is therefore 0 to about 0.50 V, or up to VDD minus 0.58 V.

No fix was made in the comparator. The detector output follows VDD minus one Vbe, so it sits lowest at the cold corner, and the detector must keep `det` and `ref` below 0.50 V there. The bench still runs 0.70 V at every corner and prints the failure.

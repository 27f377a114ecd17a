# Detector settling read against the cycle average

With the swing target at 0.65 V per side, detector reported every step as never settled (settle_start_ns of 33.9, settle_down_ns of 21.9 at tt, schematic), although the sampled det minus ref was flat to 0.1 mV after 18 ns.

Cause. The bench compared each sample, taken just before a rising clock edge, with the average of det minus ref over the last clock cycle of the segment. The average carries the comparator's kickback, which at the new levels sat 1.1 mV away from the sampled value at 0.58 V, more than the 1 mV criterion.

Fix. The final value is now a sample too, taken at the same clock phase at the end of each segment (69.85 ns and 89.85 ns). The bench then gives 17.9, 5.9 and 9.9 ns for start, step up and step down at tt (detector, schematic).

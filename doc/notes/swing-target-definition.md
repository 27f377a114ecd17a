# Swing target held in two places

The trip reference in `benches/include/io.inc` was raised to the 1.30 V differential peak target (0.660 V a side), while `analysis/figures.py` still held the first plan's 0.90 V. A calibration landing exactly on 1.30 V would have read +44 %, and only swings from 0.79 to 1.01 V would have passed the swing rows, so the whole bench could not have judged the calibration at all.

Cause. The target was typed into the trip reference and into the figure code separately, and only one of them followed the change of target.

Fix. The target is defined once, as `swing_target` in `benches/include/target.inc`. The trip amplitude there is derived from it (half an LSB above the target, 1.6 %), `io.inc` includes the file, and `analysis/figures.py` reads the same line, failing when it finds none, two, or an expression. Its unit tests pin the target at 1.30 V and read +10 % at 1.43 V and -10 % at 1.17 V.

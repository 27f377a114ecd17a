# Seeded noise source stalled the transistor benches

The first whole and startup benches drove each tank with a `trrandom` current of Gaussian steps every 1 ps, later every 5 ps. Both runs stopped with "Timestep too small" on an npn13G2 of the core, at 8.7 ns (startup, tt) and at 9.2 and 18.5 ns (whole, tt). A copy of the whole bench with the noise replaced by a single kick ran its 25 ns to the end, and a copy with the steps smoothed by an RC into a controlled source stopped at 0.2 ns on the replica follower.

The cause is the step discontinuity of the source, which forces a breakpoint every step while the npn13G2 model is in a stiff state near saturation at the peaks.

The fix is a piecewise-linear current of fixed Gaussian samples, written by `benches/make_noise.py` into `benches/include/tank_noise.inc` with a fixed seed. It is continuous and repeats exactly. Even so, a 20 ns record of it stopped the whole bench at 14.6 ns, once the tanks were at full swing, because each of its corners is a breakpoint. The noise therefore covers only the first 6 ns, the supply ramp, and a kick at 8 ns, when the bias is up, starts the oscillators (whole) or sets the starting sense (startup).

# Time-step stops at the hot corner

Two runs at ff_hot stopped with "Timestep too small" inside an npn13G2 of a cross-coupled pair, each at a clock edge of the bench:

- the fourth bench's first tuning run at 96 GHz, at 2.0 ns (CI run of 2026-12-20 on 49f2c9a, schematic core);
- the tuning bench of `signoff/hq_core.toml` in band 0, at 2.5 ns (working tree after the shields of the note on the core layout, section 4.7, drawn core).

Both logs also report, at the operating point, that the bipolar's self-heating temperature limit "received NaN". The step fell to 1e-24 s at the edge, where ngspice cuts the step, and Newton did not converge again in that transistor.

Cause. A convergence failure of the kit's VBIC model with self-heating at 85 C, met when the step is cut at a breakpoint. It moves with the netlist: the fourth run above went through on the drawn core before the shields, and the tuning run passed on that layout too. The kit's public bug reports hold a like case, a transient that stops in an npn13G2 with self-heating, which completed there with self-heating off; relaxing vntol and abstol is the advice given there for another transient stop.

Fix. Both configurations now run with `vntol=1e-5 abstol=1e-11` besides `reltol=1e-3 method=trap`. The stopped tuning deck, run by hand with either option alone, completed. With both, the scratch I/Q run of section 4.7 of the note on the core layout, on the drawn core, gave 24.1040 GHz, 0.3089 deg, 0.9973 and 1.3149 V, against 24.1041 GHz, 0.3087 deg, 0.9973 and 1.3149 V without them. Self-heating stays on, and the step and integration method are unchanged. Turning self-heating off (selft=0) or damping the trapezoidal rule (xmu=0.49, 1.2 % less amplitude after 5 ns) were not taken.

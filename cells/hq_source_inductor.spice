* ==============================================================================
* hq_source_inductor.spice   Lumped coupling source inductor
* ==============================================================================
*
* Q is 15 at 96 GHz, where the inductor resonates the combining node, from a
* fixed series resistance of omega*L/15.

.subckt hq_source_inductor a b
Ls    a     x     30p
Rs    x     b     1.21
.ends hq_source_inductor

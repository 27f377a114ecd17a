* ==============================================================================
* hq_output_inductor.spice   Lumped output trap inductors
* ==============================================================================
*
* Each inductor resonates a 110 fF MIM of the core at 48 GHz, the second
* harmonic at 96 GHz output. Q is 15 at 48 GHz, from a fixed series
* resistance of omega*L/15.

.subckt hq_output_inductor trap out shunt

* parallel trap, trap to out
Lt    trap  xt    100p
Rt    xt    out   2.01

* series trap, out to its MIM
Ls    out   xs    100p
Rs    xs    shunt 2.01

.ends hq_output_inductor

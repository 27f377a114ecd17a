# vbn reservoir against one-cycle settling

The plan asked for a MIM reservoir on vbn large enough that switching a bit gate moves vbn by less than 1 %, and for the tail to settle within one 4 ns clock cycle. Both cannot hold with a 1 mA diode leg.

Cause. A bit that turns on takes its gate charge from vbn, about 0.23 pF times vbn per tail for bit 3, and both tails switch together. vbn then recovers with the time constant of its total capacitance over the diode's transconductance, about 8 mS at 1 mA. A dip under 1 % needs some 50 pF, which gives a time constant of about 6 ns, while each millivolt left on vbn moves the tail current by about 0.2 %.

Runs of tail_step at ss_cold, schematic, bit 3 step (10000 to 11000):

| Reservoir | vbn dip | Current error after 4 ns |
|---|---|---|
| 48.6 pF | 1.3 % | -6.3 % |
| 5.4 pF | 5.5 % | -2.2 % |
| 0.6 pF | 11.8 % | -0.72 % |

Fix. The reservoir is 0.6 pF, and the gates of the bits already on carry most of the charge. The dip is deep but lasts about 1 ns, and the settling row is met. The dip is printed by tail_step as vbn_dip_pct and clear_dip_pct.

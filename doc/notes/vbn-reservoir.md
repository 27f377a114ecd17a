# vbn reservoir against one-cycle settling

The plan asked for a MIM reservoir on vbn large enough that switching a bit gate moves vbn by less than 1 %, and for the tail to settle within one 4 ns clock cycle. Both cannot hold with a diode leg of 1 to 1.5 mA.

Cause. A bit that turns on takes its gate charge from vbn, about 0.23 pF times vbn per tail for bit 3, and both tails switch together. vbn then recovers with the time constant of its total capacitance over the diode's transconductance. A dip under 1 % needs some 50 pF, which gives a time constant of several nanoseconds, while each millivolt left on vbn moves the full-scale current by about 0.9 % at ss_cold (scratch DC sweep of the 1.5 mA leg).

Runs of tail_step at ss_cold, schematic, bit 3 step (10000 to 11000), first bias with a 1 mA leg:

| Reservoir | vbn dip | Current error after 4 ns |
|---|---|---|
| 48.6 pF | 1.3 % | -6.3 % |
| 5.4 pF | 5.5 % | -2.2 % |
| 0.6 pF | 11.8 % | -0.72 % |

Fix. The reservoir is 0.6 pF, and the gates of the bits already on carry most of the charge. The dip is deep but lasts about 1 ns. With the present 1.5 mA leg (about 16 mS) the same step gives a 9.4 % dip and -0.70 % after one cycle, and in a scratch run a 0.3 pF reservoir changed that by 0.01 %. The dip is printed by tail_step as vbn_dip_pct and clear_dip_pct.

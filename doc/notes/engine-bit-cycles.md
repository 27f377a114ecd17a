# Engine took five cycles a bit

The first engine applied a trial code, let the comparator evaluate four rising edges later and acted on the next edge, so a bit took five cycles and a search 25, against the plan's four and 20. The whole bench would have needed about 60 ns more per search.

SETTLE_CYCLES is now 3. A trial is applied on a rising edge, the comparator evaluates three edges later (12 ns), `dec` is sampled on the falling edge at 14 ns and the next edge acts on it. The detector settles within 10 ns of a step at every corner (detector bench), so the decision is unchanged. The engine testbench's plant settles in 10 ns to match.

To bring the whole bench inside its time budget, SETTLE_CYCLES is now 2 and the start-up hold 9 cycles. A bit takes three cycles (12 ns), and the comparator evaluates 8 ns after the trial code is applied. The detector settles within 10 ns after a 20 % step down in swing (detector bench, tt, schematic), and a bit's step is smaller than that from the second bit on. From that settling time the residue after 8 ns of the largest step is estimated at under 1 % of the swing, which can move a decision only when the swing lies that close to the trip point. The hold and the first bit put the first decision 12 cycles after the synchronised reset, at 53.9 ns in the whole bench at tt (58.0 ns at ss_cold, where the reset leaves its synchroniser a cycle later), after the 50 ns allowed for start-up. The testbench's plant now settles in 7 ns, so a two-cycle bit fails it (53 failures with SETTLE_CYCLES of 1).

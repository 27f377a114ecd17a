# Engine took five cycles a bit

The first engine applied a trial code, let the comparator evaluate four rising edges later and acted on the next edge, so a bit took five cycles and a search 25, against the plan's four and 20. The whole bench would have needed about 60 ns more per search.

SETTLE_CYCLES is now 3. A trial is applied on a rising edge, the comparator evaluates three edges later (12 ns), `dec` is sampled on the falling edge at 14 ns and the next edge acts on it. The detector settles within 10 ns of a step at every corner (detector bench), so the decision is unchanged. The engine testbench's plant settles in 10 ns to match.

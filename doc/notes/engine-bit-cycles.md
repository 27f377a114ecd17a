# Engine took five cycles a bit

The first engine applied a trial code, let the comparator evaluate four rising edges later and acted on the next edge, so a bit took five cycles and a search 25, against the plan's four and 20. The whole bench would have needed about 60 ns more per search.

SETTLE_CYCLES is now 3. A trial is applied on a rising edge, the comparator evaluates three edges later (12 ns), `dec` is sampled on the falling edge at 14 ns and the next edge acts on it. The detector settles within 10 ns of a step at every corner (detector bench), so the decision is unchanged. The engine testbench's plant settles in 10 ns to match.

To bring the whole bench inside its time budget, SETTLE_CYCLES is now 2 and the start-up hold 9 cycles. A bit takes three cycles (12 ns), and the comparator evaluates 8 ns after the trial code is applied. The detector settles within 10 ns after a 20 % step down in swing (detector bench, tt, schematic), and a bit's step is smaller than that from the second bit on. From that settling time the residue after 8 ns of the largest step is estimated at under 1 % of the swing, which can move a decision only when the swing lies that close to the trip point. The hold and the first bit put the first decision 12 cycles after the synchronised reset, at 53.9 ns in the whole bench at tt (58.0 ns at ss_cold, where the reset leaves its synchroniser a cycle later), after the 50 ns allowed for start-up. The testbench's plant now settles in 7 ns, so a two-cycle bit fails it (53 failures with SETTLE_CYCLES of 1).

To fit verification into its time budget, a bit now takes two cycles (SETTLE_CYCLES of 1) and the hold ten, so the first decision still falls 12 cycles after the synchronised reset. The comparator then decides 4 ns after a trial code is applied. With the 1 pF hold capacitors and the 0.22 pF ripple filters of the first detector that was too early. A scratch copy of the detector deck at ss_cold (schematic), with a step of the swing per side from 0.90 V to 0.645 V, just under the 0.660 V trip, read det minus ref at +30.1 mV one cycle after the step against a settled -13.9 mV, so the comparator kept the wrong decision. A rise from 0.45 V to 0.675 V read -12.3 mV against a settled +8.2 mV. The sink drained the hold capacitor at only 0.1 V/ns, and the filter added 1.2 ns.

The hold capacitors are now 0.34 pF and the ripple filters 54 fF, in the pair, the dummy and the replica alike, so the hold falls at 0.3 V/ns and the filter takes 0.3 ns. The static level did not move by more than 0.1 mV at tt, ss_cold and ff_hot in the same scratch runs, so the detector offset stands. `benches/detector_step.sp` repeats both steps with the tank's own 1.7 ns settling, and the own row `detector_step` holds the residue at the first decision to 0.5 % of the trip amplitude. It gave 0.33, 0.41 and 0.36 % at tt, ss_cold and ff_hot, with both decisions correct at every corner (`signoff sim` of that bench, schematic). The engine testbench's plant now settles in 3 ns, so a one-cycle bit fails it (54 failures with SETTLE_CYCLES of 0, 27 with the plant at 4.5 ns). The ripple filters are now 24 fF, because 54 fF settled too slowly at ss_hot (note on detector settling, section 2).

# Full-scale hold drove the tanks far past the target

The plan holds tail code 11111 while the oscillators start. With the tail raised for the 1.3 V swing target, full scale is 26.5 mA at tt and 33.9 mA at ff_hot (tail_step). In the whole bench at tt the tanks reached 1.5 V per side at code 31, the ends rose to 1.95 V, and the run stopped with "Timestep too small" on a core npn13G2 at 9.2 ns.

Half scale starts both oscillators at every corner (core_osc starts at 6 mA at ss_cold, and code 10000 gives about 10 mA there), so the engine now holds the first trial, 10000, through the start-up wait. The search then begins from that code without a step, which also spares the detector a long fall. In the whole bench at tt the tanks then settled at 1.52 V differential peak at code 10000. That run still stopped, at 18.5 ns, for the reason in the note on the noise source.

The engine testbench checks that code 10000 is held for the synchronised reset, the 16-cycle wait and the first bit, and that a search then takes 16 more cycles.

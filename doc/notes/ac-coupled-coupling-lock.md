# AC-coupled coupling drains lock in phase

The fallback of the architecture (section 5) couples each coupling drain to its tank end through a MIM and holds the combining node from a diode replica through 2 kohm. In the coupling_cell bench (tt, schematic), with cmb held from a source through 2 kohm, this climbs out of the fourth-harmonic null, to -24.8 dBm at 32 um with cmb near 0.6 V, against -41.9 dBm self-biased.

In the core it fails. A scratch copy of hq_core with 1 pF drain MIMs, and cmb held through 2 kohm from a diode replica (0.58 V) or from a source at 0.6, 0.8, 0.9, 1.0 and 1.08 V, was run in core_osc at tt (band 0, bank 7, vtune 0.15, 8 to 12 mA tails). At every bias the two oscillators drifted from the quadrature kick to a lock in phase (0 degrees) or, with the gate ring reversed, in antiphase. With the replica at 9 mA the oscillation also died, because the channels biased on load the ends.

The cause is that an AC-coupled drain sits at the source's DC level. The channel is then a gate-modulated resistor to a node that is an AC ground for every differential mode, and it injects no current in quadrature with the tank. The quadrature injection of the journal paper's network comes from the DC drain-source voltage that the self-biased node leaves across each device.

The fallback is not used. hq_core keeps DC-coupled drains and a self-biased cmb, and the fourth-harmonic shortfall that follows is in the note on the fourth harmonic against swing.

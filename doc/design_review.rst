=====================
hasquad design review
=====================

The plan was reviewed before any design work, by reading and hand arithmetic
on the kit's model cards, with no circuit simulated. A second reading of the
plan and the specification found three more cases (S1 to S3). The first whole
circuit was then reviewed as built, from its netlists, benches and notes and
from short single-bench runs, which found DR11 to DR18, and the drawn core
was reviewed from a CI run's waveforms, which found DR19 to DR23. The
signed-off design was reviewed by an RF reading and a reading of its
verification, with a CI run on a fresh clone, which found DR24 to DR29, and
the revised plan by arithmetic on its budgets, which found DR30 to DR34.
A reading of the datasheet found DR35, and the kit's latch-up rule LU.b run
on each part of the drawn core, where the kit's deck judges whole shapes,
found DR36.
DR26, DR27, DR28 and DR31 to DR34 are open: their parts are not built yet
and stand in the pending list. The table below keeps each failing case, its severity, the fix taken into the design or the reason
for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 16

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - Coupling gates biased exactly at threshold give a half-wave rectified
       channel current with no third harmonic, so the switch mixing makes no
       fourth harmonic (estimated -32 to -50 dBm at 0.30 V per phase).
     - blocks the design
     - Coupling devices on the outer tank ends. The sweep showed that the
       self-biased node sits in the null at 0.45 V per side (-43 dBm), and
       that the AC-coupled fallback locks in phase in the core. The swing
       target was raised to 1.30 V differential peak, which lifts the fourth
       harmonic to about -22 dBm with the self-biased network.
     - ``coupling_cell`` bench, ``fourth`` p4 rows, ``whole`` p4 rows
   * - DR2
     - At 20 um the quadrature injection ratio was 0.01 to 0.03, so tank
       mismatch turned into several degrees of I/Q error and a second
       harmonic only 7 dB below the fourth.
     - loses spurs and I/Q phase
     - Injection ratio of at least 0.15, printed by the coupling-cell bench.
     - ``coupling_cell``, ``mismatch`` spurs row, ``fourth`` I/Q row
   * - DR3
     - DAC gates on the 50 uA reference diode let a bit switch dip ``vbn`` by
       0.17 V, so the tail was at 74 % of its current when ``dec`` was
       sampled and the search ended 7 codes high.
     - loses swing and start-up
     - ``vbn`` from a 1.5 mA diode leg with a MIM reservoir, three clock
       cycles a bit. The dip is deeper than 1 % but lasts about 1 ns, and the
       tail is within 1 % of its final current one cycle after the step.
     - own row ``tail_settle`` of the ``tail_step`` bench, ``whole`` swing row
   * - DR4
     - The search keeps the largest code below the trip point, so the
       quantisation error runs from 0 to -1 LSB and the budget summed to
       13.25 % against 12 %.
     - loses swing
     - Trip point half an LSB above the target swing, set in ``vtarget``.
     - ``whole`` swing row, engine bench case on the final bit
   * - DR5
     - Band 1 tank parallel resistance of 118 ohm needs up to 14 mA, and a
       10 mA full scale pinned the code at 31 with the swing up to 13 % low
       at ss_cold.
     - loses swing
     - Parallel resistance planned per band, ``railed`` output at code 0 or
       31. For the 1.30 V target the DAC full scale is 26.5 mA at tt and
       19.1 mA at ss_cold.
     - ``whole`` at ss_cold band 1, engine bench
   * - DR6
     - A 5 kohm bias on the combining node with about 2.5 pF settled in 47 ns.
     - loses start-up
     - Self-biased node, whose settling is part of the lock criterion. The
       engine holds the first trial code, 10000, after reset, because full
       scale drives the tanks far past the target.
     - ``startup`` lock row
   * - DR7
     - Without a coupling phase shift both quadrature senses can lock, and a
       corner that lands in the other sense reads about 180 degrees.
     - loses I/Q phase
     - The ring order and source inductors do not select the sense, and
       three recorded attempts at a selecting element in the coupling
       network failed. The base resistors of DR13 select I leading in both
       bands: a start with Q leading turns to I leading within 1 ns.
     - ``startup`` at ``kick`` of 1 and -1, in band 1, bank 1 and band 0,
       bank 6, at three corners
   * - DR8
     - The run budget contradicted its own rate (170 to 340 CPU minutes).
     - degrades margin
     - One job per output point, every job's CPU time recorded.
     - run budget note
   * - DR9
     - One emitter unit carried 9 mA at a code-28 peak, and with Nx of 2 the
       emitter sat at 0.06 V at ss_cold, below the DAC's 0.10 V.
     - loses swing at ss_cold
     - Nx of at least 6, headroom redone at the 16 mA peak.
     - ``fourth`` collector-emitter row, lowest emitter voltage printed
   * - DR10
     - The MIM spread and the comparator input range were misquoted.
     - figures of the plan
     - Corrected, input range is a design figure of the detector.
     - ``detector`` bench at both extreme corners
   * - S1
     - Tuning, output power and I/Q phase are judged on the schematic only,
       so 20 fF of layout load per end could pull band 1 below 27 GHz
       unseen.
     - loses tuning at layout
     - The core is drawn, and every bench of both configurations
       simulates its extraction (capacitance only, with Magic's single
       fingers merged back into the drawn multi-finger devices). The drawn
       core first showed 4.6 degrees of I/Q error and a weaker base drive;
       the layout was balanced and Cc enlarged (note on the core layout,
       sections 4.6 to 4.8).
     - ``hq_core`` tuning_high, every row of ``hasquad`` on the drawn core
   * - S2
     - A search at one end of the tuning range, followed by a move of
       ``vtune`` to the other end, changes the tank loss and the harmonic
       content of the ends that the detector reads, and can move the swing
       past its 12 % limit with no new search.
     - loses swing
     - The datasheet has the host hold ``vtune`` at VDD/2 from a reset or a
       change of band or bank until ``busy`` falls. The whole bench searches
       at mid-range and reports the worst swing error at both ``vtune``
       limits after each search.
     - ``whole`` swing at the tuning limits, own row ``swing_vtune``
   * - S3
     - With 8 cycles of wait the first decision came at 46 ns, before the
       50 ns allowed for start-up, so a slow start could end a search 14 %
       high.
     - loses swing
     - The engine waits 9 cycles after the synchronised reset and gives the
       first bit 3 more, so the first decision comes 12 cycles after it. The
       whole bench starts from a supply ramp with ``rst_n`` released as the
       ramp begins.
     - engine bench, own row ``first_decision`` of the whole bench
   * - DR11
     - The figure code held the first plan's 0.90 V swing target while the
       trip reference held 1.30 V, so a calibration landing on 1.30 V read
       +44 %.
     - false verdict on swing rows
     - The target is defined once, in ``benches/include/target.inc``, read
       by the trip reference and by the figure code.
     - unit tests bracketing 1.30 V with both signs, ``whole`` swing rows
   * - DR12
     - The whole bench ran past 90 minutes at every corner, so the main
       function had no figure.
     - no main-function figure
     - ``reltol=1e-3`` with a 1 ps step in every bench, ``xtrtol=7`` in the
       deck with the engine, a 9-cycle hold and 3 cycles a bit, 203.5 ns in
       all.
     - ``whole`` rows at three corners in CI, run budget note
   * - DR13
     - Band 1 holds both quadrature senses, and the start-up bench runs in
       band 0 only.
     - loses function in band 1
     - Two faults. After the supply ramp the open band switch kept its
       channel near VDD for about 40 ns, so a start in band 1 ran in band 0;
       clamps gated by band now pull the channel down. With the band in
       place, band 1 at ss_cold held only the wrong sense; each base now
       takes the other tank's end through 2 kohm, whose lagging current
       favours I leading (note on the quadrature sense).
     - ``startup`` in band 1, bank 1 and band 0, bank 6, from both kicks
       and from noise alone, at three corners
   * - DR14
     - The fourth bench decided on two cycles a bit after a kick into I
       only, while quadrature was still pulling in, and measured up to
       1.2 % away from the output frequency.
     - wrong figures at the calibrated code
     - Both tanks kicked in quadrature, a lock check printed and enforced
       before the first decision, at least the engine's settling time a bit,
       and vtune retuned at the searched code to within 0.2 % of the output
       frequency.
     - ``fourth`` rows at three corners
   * - DR15
     - Mismatch leaves only 2 of 10 samples with 15 dB of 2nd and 6th
       rejection.
     - loses spurs
     - Contributions from deterministic 1-sigma offsets first (note on the
       mismatch contributions): the tail DAC bit's channel length, then the
       core npn13G2 area. Each side of each pair is now six Nx=1 instances,
       and a trap pair at 48 GHz keeps the 2nd harmonic out of the load. With
       the base resistors of DR13 the ten samples give 30.1 dB at worst.
     - ``mismatch`` spurs row
   * - DR16
     - The varactor gate can reach about 1.8 V above its channel at 1.32 V.
     - reliability
     - The fourth bench prints the largest gate-to-channel voltage of the
       varactors and the coupling devices. At 1.32 V with vtune at 0.15 V
       the varactors reached 1.83 V against the kit's 1.6 V (note on the
       device stress). Each varactor gate is now AC-coupled to its end and
       held at 0.76 of VDD, which keeps it at or below 1.43 V at the three
       corners. A wider varactor behind a larger MIM failed tuning_high on
       the drawn core.
     - ``fourth`` stress figures at 1.32 V, tuning rows
   * - DR17
     - The tail step bench drove the code bits from sg13g2_buf_4, the engine
       from sg13g2_buf_1.
     - small
     - The bench drives the bits as the engine does, with 20 ps edges into
       sg13g2_buf_1.
     - own row ``tail_settle``
   * - DR18
     - The detector offset was fitted from static settings, not in the whole
       circuit.
     - small
     - First kept at 0.098 V and judged in the whole circuit. On the drawn
       core the fourth bench at 96 GHz ended 9.6 to 11.5 % under the target,
       one coarse code under the trip (DR19). After DR19's fix the offset
       was refitted on the fourth bench with the drawn core at tt, ss_cold
       and ff_hot, from the swings at the calibrated code and one code above
       it, to 0.090 V (note on band 0 on fine codes).
     - ``whole`` swing rows and own row ``fourth_swing`` at three corners
   * - DR19
     - The DAC's full scale was sized for band 1 at ss_cold, so band 0
       calibrated on codes 6 to 12, where a code moves the swing by 5 to
       7 % and p4 by 1.6 to 3 dB. At 96 GHz the fourth bench ended about
       10 % under the target at every corner (-27.80 dBm at ss_cold, CI run
       on baf3903), one coarse code under a trip set half of a 3.2 % step
       high.
     - loses p4 and swing margin
     - The full scale follows the band: in band 0 a switched copy of the
       bias diode halves the DAC current, so 96 GHz calibrates on codes 13
       to 15 and band 1 keeps its headroom. The detector offset was refitted
       on the drawn core at the three corners, from the swings at the
       calibrated code and one code above it, from 0.098 to 0.090 V (note on
       band 0 on fine codes).
     - ``fourth`` at every point, printing the code and the swing one code
       either side; own row ``fourth_swing``
   * - DR20
     - The vce row runs the fourth bench at 1.32 V and each job printed p4,
       which no row judged; at ss_cold the 84 GHz point gave -34.45 dBm at
       code 7 (CI run on baf3903).
     - loses p4 inside the supply range
     - Own row ``p4_high_supply`` on the vce row's jobs. With DR19's fix the
       point calibrates code 17 at ss_cold and gives -24.88 dBm (working
       tree, offset 0.098 V).
     - own row ``p4_high_supply`` at three corners
   * - DR21
     - The spurs row runs at the 96 GHz setting only, where the output traps
       sit.
     - holds; I/Q spread noted
     - None needed for the row. The mismatch deck at the fourth bench's 84
       and 108 GHz settings, ten fixed seeds at tt, is the make target
       ``mismatch-ends`` outside CI. On the band-following full scale it
       gave 26.4 dB at worst at 84 GHz (code 20, I/Q error -3.4 to +2.6
       degrees) and 30.8 dB at 108 GHz (code 16, -5.8 to +4.4 degrees,
       where the MSB device alone carries each tail), so the band 1 spread
       remains (note on the mismatch contributions).
     - ``make mismatch-ends``
   * - DR22
     - The tuning bench held code 20, which swings 1.46 to 1.64 V at the
       band edges, while the engine calibrates lower codes that raise the
       frequency, and a 1 ps step read the frequency 0.18 % low. Both made
       tuning_low optimistic.
     - degrades tuning margin
     - Each band edge is read at the largest code whose swing stays at or
       below the trip, found by short scout runs, and its frequency at a
       0.5 ps step (note on the band-edge code). Crossing (d) was rerun.
     - ``tuning`` rows, both configurations; crossing (d)
   * - DR23
     - Verification did not fit the machines. On a fresh clone of 09f7e2c
       on another machine of the same kind, the three whole jobs ran past
       their 60-minute time-out and CI took 108 minutes. Each search trial
       was held 12 ns while the swing settles in under 2 ns, both start-up
       jobs of a corner started from noise, and the fourth bench replayed a
       62 ns search in every job.
     - CI fails on a slower machine
     - The whole circuit runs one job a band, the band 1 job reaching band
       1 by a change during the band 0 search. The engine takes two cycles
       a bit with a ten-cycle hold, after the detector's hold and filter
       capacitors were cut so that it settles within one cycle (own row
       ``detector_step``). Both tails share one bit switch a bit, KLU
       replaces Sparse 1.3, and the engine's d_cosim bridges sense the
       bench's buffered inputs directly. Start-up records are 22 ns with one
       start from noise a corner, and the fourth bench follows the engine's
       timing with 1.2 ns frequency runs. The CI run on baf3903 took 48.9
       minutes and 377 CPU-minutes on a machine about 1.8 times slower than
       the one where 09f7e2c landed, with the longest job at 31.4 minutes
       against a 70-minute time-out; the 40-minute aim is not met on that
       machine (note on the run budget). Where 5a8605a landed, the same
       benches passed CI in 39.3 minutes (2356 s).
     - CI wall time and the per-job table in the note on the run budget
   * - DR24
     - The fourth bench's plan left out band 1, banks 4 to 7, which need
       more tail current than the DAC gives, so no code that calibrates
       covered about 96.6 to 100.6 GHz at the output, and code_overlap
       counted every code as if it reached the swing target.
     - loses the gapless range
     - Band plan over five corners (note on the band plan): a 600 um band
       switch, bank MIMs at 1.6 times, a 20 pH inner section, a 1.875 mA
       bias leg, and band 0 at 0.86 of band 1's full scale. Band 0 now
       reaches 25.5 GHz at ss_hot and 26.2 GHz at tt. code_overlap counts
       usable codes only, with the ends of the specification's range as
       neighbours. At ss_hot a gap of 359.61 MHz (1.4 %) is left between band 0's
       top and band 1, bank 0, the one band 1 code that searches unrailed
       there; it stands in the pending list.
     - ``code_overlap``; own rows ``p4_handover``, ``power_handover``,
       ``rail_margin``, ``rail_margin_handover``, ``rail_margin_high_supply``
   * - DR25
     - With bcs passives at 1.08 V and -20 C the band 0 bottom sat at
       21.25 GHz, above tuning_low, and at ss_hot the fourth bench and the
       whole circuit's band 1 search ended railed at code 31; detector_step
       read 0.622 % at ss_hot.
     - loses tuning_low and band 1 headroom inside the range
     - ss_hot and ss_cold_bcs are locked corners. The larger bank brings
       the band 0 bottom to 20.66 GHz at ss_cold_bcs, the larger full scale
       keeps the searches off the rails, and ripple filters of 24 fF in
       place of 54 fF bring detector_step to 0.273 % at ss_hot (note on the
       detector's settling). The crossings left outside the lock, fast MOS
       at 1.08 V and fast MOS with wcs, are rerun in the note on crossed
       corners.
     - every row at its corners in CI; note on crossed corners
   * - DR29
     - model_agreement built the model's tank ends from the very transistor
       point it was compared with, so it tested only the mixer.
     - unearned pass
     - The model predicts its code, swing and p4 at the usable setting
       nearest 96 GHz from its block runs, a current-to-swing law fitted
       on other oscillator runs and the DAC's measured current per code,
       before the transistor point is run; the transistors are searched on
       a swing criterion at that setting (note on the model).
     - ``model_agreement``, ``code_overlap``
   * - DR30
     - Five corners with the fourth bench at six jobs a corner came to about
       485 CPU-minutes, more than the machines give.
     - CI misses its budget
     - The fourth bench decides each trial code in a short run from the
       kicks, the whole circuit runs at three corners with the band 1 job
       changing band during the start-up hold (101 ns a job in place of
       122.5 ns), and ss_cold_bcs runs only the block benches, tuning and
       the model. Times are in the note on the run budget.
     - CI wall time and the per-job table in the note on the run budget
   * - DR35
     - The datasheet claimed figures for codes held through supply or
       temperature moves, and 46 mW for band 1, bank 3.
     - false claims
     - Search after such moves, band 1 on banks 0 to 2.
     - datasheet sections 2, 3, 4, 6
   * - DR36
     - The 61.5 um band switch had its only substrate tie past its outer end,
       so about 40 um of its channel lay over 20 um from a tie (LU.b). The
       kit's deck flags a shape only when no part of it is within reach.
     - breaks a kit rule
     - Three ties below each band switch; the farthest part is 15.8 um away.
     - ``tests/test_latchup.py`` on the drawn core (notes on the core layout,
       section 4.9)

* hq_core tuning range at the band edges
* ==============================================================================
* core_tuning.sp   Band edges with the core alone from the configuration
* ==============================================================================

* The configuration lists hq_core alone, so the blocks around it come from
* their schematics here.
.include cells/hq_inductor.spice
.include cells/hq_source_inductor.spice
.include cells/hq_output_inductor.spice
.include cells/hq_tail.spice
.include cells/hq_bias.spice
.include cells/hq_detector.spice
.include cells/hq_comparator.spice

.include benches/include/tuning.inc

.end

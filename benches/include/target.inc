* ==============================================================================
* target.inc   Calibration target of the I tank swing
* ==============================================================================
*
* analysis/figures.py reads swing_target from this line, so the benches'
* swing error and the trip reference share one value.

.param swing_target = 1.30

* The trip sits half an LSB above the target, because the search keeps the
* largest code below the trip. Near code 14 an LSB moves the swing by 3.2 %.
.param trip_amplitude = {swing_target / 2 * 1.016}

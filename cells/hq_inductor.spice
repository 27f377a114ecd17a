* ==============================================================================
* hq_inductor.spice   Lumped tapped differential tank inductor
* ==============================================================================
*
* Each half runs from the end through the collector tap and the switch tap to
* the centre tap. Differential inductance is 457 pH between the ends (band 0)
* and 350 pH with sp shorted to sn (band 1). The collector taps sit at 0.70 of
* the end voltage in band 0 and 0.61 in band 1.
*
* Q is 10 at 24 GHz in every segment, set by a fixed series resistance of
* omega*L/10 at 24 GHz. The resistance does not track frequency, so Q scales
* with frequency (8.3 at 19.9 GHz, 11.8 at 28.4 GHz). Mutual coupling between
* the halves is folded into the segment values.

.subckt hq_inductor ep en cp cn sp sn ct

* ------------------------------------------------------------------------------
* Positive half
* ------------------------------------------------------------------------------
Lpo   ep    xpo   68.5p
Rpo   xpo   cp    1.033
Lpm   cp    xpm   106.5p
Rpm   xpm   sp    1.606
Lpi   sp    xpi   53.5p
Rpi   xpi   ct    0.807

* ------------------------------------------------------------------------------
* Negative half
* ------------------------------------------------------------------------------
Lno   en    xno   68.5p
Rno   xno   cn    1.033
Lnm   cn    xnm   106.5p
Rnm   xnm   sn    1.606
Lni   sn    xni   53.5p
Rni   xni   ct    0.807

.ends hq_inductor

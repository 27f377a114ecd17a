* ==============================================================================
* hq_inductor.spice   Lumped tapped differential tank inductor
* ==============================================================================
*
* Each half runs from the end through the collector tap and the switch tap to
* the centre tap. Differential inductance is 390 pH between the ends (band 0)
* and 350 pH with sp shorted to sn (band 1). The inner section is 20 pH, not
* the first 45 pH, so that band 0 reaches over band 1's lossy low end (note
* on the band plan). The collector taps sit at 0.56 of the end voltage in
* band 0 and 0.51 in band 1, low enough to hold the base-collector forward
* bias near 0.5 V at 1.3 V differential peak.
*
* Q is 10 at 24 GHz in every segment, set by a fixed series resistance of
* omega*L/10 at 24 GHz. The resistance does not track frequency, so Q scales
* with frequency (8.3 at 19.9 GHz, 11.8 at 28.4 GHz). Mutual coupling between
* the halves is folded into the segment values.

.subckt hq_inductor ep en cp cn sp sn ct

* ------------------------------------------------------------------------------
* Positive half
* ------------------------------------------------------------------------------
Lpo   ep    xpo   85p
Rpo   xpo   cp    1.282
Lpm   cp    xpm   90p
Rpm   xpm   sp    1.357
Lpi   sp    xpi   20p
Rpi   xpi   ct    0.302

* ------------------------------------------------------------------------------
* Negative half
* ------------------------------------------------------------------------------
Lno   en    xno   85p
Rno   xno   cn    1.282
Lnm   cn    xnm   90p
Rnm   xnm   sn    1.357
Lni   sn    xni   20p
Rni   xni   ct    0.302

.ends hq_inductor

* ==============================================================================
* hasquad.spice   Analog top of the quadrature source
* ==============================================================================

.subckt hasquad vdd vss out vtune band bank2 bank1 bank0 iref vtarget clk
+ code4 code3 code2 code1 code0 dec

* ------------------------------------------------------------------------------
* Oscillators, tanks and coupling network
* ------------------------------------------------------------------------------

xcore  vdd vss tail_i tail_q vtune band bank2 bank1 bank0
+      ip in icp icn isp isn qp qn qcp qcn qsp qsn s1 s2 s3 s4 cmb out trap shunt
+      hq_core

xli    ip in icp icn isp isn vdd hq_inductor
xlq    qp qn qcp qcn qsp qsn vdd hq_inductor

xls1   s1 cmb hq_source_inductor
xls2   s2 cmb hq_source_inductor
xls3   s3 cmb hq_source_inductor
xls4   s4 cmb hq_source_inductor

xlo    trap out shunt hq_output_inductor

* ------------------------------------------------------------------------------
* Tails and bias
* ------------------------------------------------------------------------------

xtail   vdd vss tail_i tail_q vbn code4 code3 code2 code1 code0 hq_tail
xbias   vdd vss iref band vbn vbd hq_bias

* ------------------------------------------------------------------------------
* Amplitude detection
* ------------------------------------------------------------------------------

xdet   vdd vss ip in qp qn vtarget vbd det ref hq_detector
xcmp   vdd vss clk det ref dec hq_comparator

.ends hasquad

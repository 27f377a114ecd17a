* ==============================================================================
* tuning.inc   Band-edge tuning runs on the analog top
* ==============================================================================

.param edge = 0  clk_delay = 0.5n
.param vtune_v = {0.15 + edge * (vdd - 0.3)}
.param band = 0  bank2 = 1  bank1 = 1  bank0 = 1
.param code4 = 1  code3 = 0  code2 = 1  code1 = 0  code0 = 0

Vdd   vdd  0  {vdd}
.include benches/include/io.inc
.include benches/include/static.inc
.include top/hasquad.spice
.include sg13g2_stdcell.spice

* start-up kick into the I tank
Ikick  0  xdut.ip  PULSE(0 2m 50p 10p 10p 20p 1)

.control
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out) v(xdut.cmb)

* band 0, bank 7, vtune at its lowest
tran 1p 4n
write tune_low.raw

* band 1, bank 0, vtune at its highest
alterparam band = 1
alterparam bank2 = 0
alterparam bank1 = 0
alterparam bank0 = 0
alterparam edge = 1
reset
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out) v(xdut.cmb)
tran 1p 4n
write tune_high.raw
.endc

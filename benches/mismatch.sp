* hasquad harmonic rejection with mismatch
* ==============================================================================
* mismatch.sp   Second and sixth harmonics against the fourth
* ==============================================================================

.param vtune_v = 0.6824  clk_delay = 0.5n
.param band = 0  bank2 = 0  bank1 = 0  bank0 = 0
.param code4 = 0  code3 = 1  code2 = 1  code1 = 1  code0 = 0

Vdd   vdd  0  {vdd}
.include benches/include/io.inc
.include benches/include/static.inc
.include top/hasquad.spice
.include sg13g2_stdcell.spice

* The 96 GHz setting and calibrated code of the fourth bench at tt.

* start-up kick into the I tank
Ikick  0  xdut.ip  PULSE(0 2m 50p 10p 10p 20p 1)

.control
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(out) v(xdut.cmb)
tran 1p 6n
write mismatch.raw
.endc

.end

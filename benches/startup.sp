* hasquad start-up from a supply ramp
* ==============================================================================
* startup.sp   Supply ramp to quadrature lock from either sense
* ==============================================================================

.param kick = 1
.param vtune_v = {vdd / 2}  clk_delay = 1n
.param band = 0  bank2 = 0  bank1 = 0  bank0 = 1
.param code4 = 1  code3 = 1  code2 = 1  code1 = 1  code0 = 1
.param quarter = {0.25 / 24g}

Vdd   vdd  0  PWL(0 0 1n {vdd})
.include benches/include/io.inc
.include benches/include/static.inc
.include top/hasquad.spice
.include sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Tank noise and starting sense
* ------------------------------------------------------------------------------
* Seeded Gaussian current across each tank, 8 uA rms in 1 ps steps, about
* the thermal noise of a 120 ohm tank over that bandwidth. The kick pulses
* reach Q a quarter period after I (kick = 1) or before it (kick = -1).
Inoise_i  xdut.ip  xdut.in  dc 0  trrandom(2 1p 0 8u 0)
Inoise_q  xdut.qp  xdut.qn  dc 0  trrandom(2 1p 0 8u 0)
Ikick_i   0  xdut.ip  PULSE(0 1m {1n + quarter} 5p 5p 10p 1)
Ikick_q   0  xdut.qp  PULSE(0 1m {1n + quarter + kick * quarter} 5p 5p 10p 1)

.options reltol=1e-4 method=gear

.control
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.cmb) v(out)
tran 0.5p 60n
write startup.raw
.endc

.end

* hasquad start-up from a supply ramp
* ==============================================================================
* startup.sp   Supply ramp to quadrature lock from either sense
* ==============================================================================

.param kick = 1
.param vtune_v = {vdd / 2}  clk_delay = 1n
.param band = 0  bank2 = 0  bank1 = 0  bank0 = 0
.param code4 = 1  code3 = 0  code2 = 0  code1 = 0  code0 = 0
.param quarter = {0.25 / 24g}  kick_at = 8n

Vdd   vdd  0  PWL(0 0 1n {vdd})
.include benches/include/io.inc
.include benches/include/static.inc
.include top/hasquad.spice
.include sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Tank noise and starting sense
* ------------------------------------------------------------------------------
* Seeded noise runs over the first 6 ns. The kick pulses come once the
* bias is up and reach Q a quarter period after I (kick = 1) or a quarter
* period before it (kick = -1).
.include benches/include/tank_noise.inc
Ikick_i   0  xdut.ip  PULSE(0 1m {kick_at + quarter} 5p 5p 10p 1)
Ikick_q   0  xdut.qp  PULSE(0 1m {kick_at + quarter + kick * quarter} 5p 5p 10p 1)

.control
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.cmb) v(out)
tran 1p 60n
write startup.raw
.endc

.end

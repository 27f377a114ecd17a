* hasquad start-up from a supply ramp
* ==============================================================================
* startup.sp   Supply ramp to quadrature lock in both bands
* ==============================================================================

.param kick = 1  kick_amp = 1m
.param vtune_v = 0.71  clk_delay = 1n
.param band = 1  bank2 = 0  bank1 = 0  bank0 = 1
.param code4 = 1  code3 = 0  code2 = 0  code1 = 0  code0 = 0
.param quarter = {0.25 / 24g}  kick_at = 8n
.csparam kick_sense = {kick}

* The charge tolerance is raised from 1e-14 C. The start-up transients then
* take a fifth less time with no rejected time points, and a band 1 start at
* ss_cold locked 0.03 ns later.
.option chgtol=1e-13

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
Ikick_i   0  xdut.ip  PULSE(0 {kick_amp} {kick_at + quarter} 5p 5p 10p 1)
Ikick_q   0  xdut.qp  PULSE(0 {kick_amp} {kick_at + quarter + kick * quarter} 5p 5p 10p 1)

* ------------------------------------------------------------------------------
* Starts
* ------------------------------------------------------------------------------
* The code is the engine's start-up code 10000. Band 1 runs in bank 1 and
* band 0 in bank 5, the fourth bench's bank at 84 GHz, with vtune near
* mid-range. The kick = 1 job also starts band 1 from noise alone, once a
* corner, because band 1 is the band that can hold the wrong sense. Each
* start runs 22 ns, and the lock must hold to its end; the limit is 50 ns.
* Band 0 in bank 6, below the plan's lowest point, locked only at 21.85 ns
* of its record at ss_hot.
.control
* reset drops the save list, so each run names its vectors again
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.cmb)

* band 1, bank 1
tran 1p 22n
write startup_band1.raw

* band 0, bank 5
alterparam band = 0
alterparam bank2 = 1
alterparam bank1 = 0
alterparam bank0 = 1
alterparam vtune_v = 0.66
reset
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.cmb)
tran 1p 22n
write startup_band0.raw

* band 1 from noise alone
if kick_sense > 0
  alterparam kick_amp = 0
  alterparam band = 1
  alterparam bank2 = 0
  alterparam bank1 = 0
  alterparam bank0 = 1
  alterparam vtune_v = 0.71
  reset
  save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.cmb)
  tran 1p 22n
  write startup_noise.raw
end
.endc

.end

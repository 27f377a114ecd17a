* ==============================================================================
* io.inc   Bench references, clock, tuning source and load
* ==============================================================================
*
* The deck defines the IP supply node vdd, the tuning source on vts and the
* parameter clk_delay. Bench logic runs from vdl, a copy of vdd, so that the
* IP's supply current is the IP's alone.

* ------------------------------------------------------------------------------
* Calibration references
* ------------------------------------------------------------------------------
* The end's peak above VDD is 4.6 to 8.8 % short of its fundamental, so the
* trip reference sits below the trip amplitude by one offset for every
* corner. It was fitted on the fourth bench with the drawn core at tt,
* ss_cold and ff_hot, from the swings at the calibrated code and one code
* above it (note on the detector offset).

.include benches/include/target.inc
.param target_offset = 0.090

Edl      vdl   0      vdd 0  1
Biref    vdd   iref   I = 50u * min(1, max(0, v(vdd) / {vdd}))
Btarget  vtg   0      V = v(vdd) + {trip_amplitude} - {target_offset}
Rtarget  vtg   vtarget  1k

* ------------------------------------------------------------------------------
* Clock, tuning voltage and load
* ------------------------------------------------------------------------------

Vclk     clks  0      PULSE(0 {vdd} {clk_delay} 50p 50p 1.95n 4n)
xclkbuf  clk   clks   vdl 0  sg13g2_buf_4
Rtune    vts   vtune  200
Rload    out   0      50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut  vdd 0 out vtune band bank2 bank1 bank0 iref vtarget clk
+     code4 code3 code2 code1 code0 dec hasquad

* hasquad whole circuit with its calibration engine
* ==============================================================================
* whole.sp   Supply ramp and calibration, one job a band
* ==============================================================================

.param clk_delay = 0.5n
.param vmid = {vdd / 2}  vlow = 0.15  vhigh = {vdd - 0.15}

* ------------------------------------------------------------------------------
* Supply ramp and reset
* ------------------------------------------------------------------------------
* rst_n is released as the ramp begins, so the engine's start-up hold is the
* only wait before the first trial.
Vdd    vdd     0  PWL(0 0 1n {vdd})
Vrst   rst_s   0  PWL(0 0 0.2n 0 0.25n {vdd})
xbrst  rst_n   rst_s  vdl 0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* signoff sets band to 0 or 1. The engine holds for 10 cycles and takes 2 a
* bit, so its first decision falls near 54 ns, or a cycle later where the
* reset leaves its synchroniser on the next edge of the ramp (ss_cold), and
* the search ends by 90 ns.
*
* The band 1 job changes band and bank at 30 ns, with the oscillators running
* at the first trial code during the engine's start-up hold. The engine takes
* the new setting through its synchronisers, and its search runs in band 1.
* A change during a search, which restarts it, is covered by the engine's own
* testbench.
*
* vtune then visits mid-range, its lowest and its highest for 3.5 ns each.
* benches/post.py reads visit from the line below.
.param change = 30n
.param visit = 90.5n
.csparam stop_time = {visit + 10.5n}

Vtune  vts  0  PWL(0 {vmid} {visit + 3.5n} {vmid} {visit + 3.7n} {vlow}
+                 {visit + 7n} {vlow} {visit + 7.2n} {vhigh})
Vband  band_s  0  PWL(0 0 {change} 0 {change + 0.1n} {band * vdd})
xbband   band   band_s   vdl 0  sg13g2_buf_1
xbbank2  bank2  0        vdl 0  sg13g2_buf_1
xbbank1  bank1  0        vdl 0  sg13g2_buf_1
xbbank0  bank0  band_s   vdl 0  sg13g2_buf_1

.include benches/include/io.inc
.include benches/include/engine_cosim.inc
.include top/hasquad.spice
.include sg13g2_stdcell.spice

xengine  vdl 0 clk rst_n band bank2 bank1 bank0 dec
+        code4 code3 code2 code1 code0 busy railed  hq_cal_engine

* Seeded noise over the first 6 ns covers the ramp. A kick into the I tank
* at 8 ns, once the bias is up, starts the oscillators, because noise that
* overlaps the full swing stalls the npn13G2 model (note on the noise source).
.include benches/include/tank_noise.inc
Ikick  0  xdut.ip  PULSE(0 1m 8n 5p 5p 10p 1)

.control
* XSPICE devices cut trtol to 1 unless xtrtol is set. ngspice's default of 7
* keeps the analog step control the same as in the benches without them,
* at about half the cost a nanosecond.
set xtrtol=7
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.cmb) v(out)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(busy) v(railed) v(vdd)
tran 1p $&stop_time
write whole.raw
.endc

.end

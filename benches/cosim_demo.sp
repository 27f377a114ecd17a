Comparator and calibration engine through d_cosim
* ==============================================================================
* cosim_demo.sp   One calibration search on a bench plant
* ==============================================================================

.include $ROOT/benches/include/engine_cosim.inc

* ------------------------------------------------------------------------------
* Supplies, clock and controls
* ------------------------------------------------------------------------------

Vdd     vdd     0       {vdd}

Vclk    clk_s   0       pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)
Xclk    clk     clk_s   vdd     0       sg13g2_buf_1
Vrst    rst_s   0       pwl(0 0 10n 0 10.1n {vdd})
Xrst    rst_n   rst_s   vdd     0       sg13g2_buf_1
Xband   band    0       vdd     0       sg13g2_buf_1
Xbank2  bank2   vdd     vdd     0       sg13g2_buf_1
Xbank1  bank1   0       vdd     0       sg13g2_buf_1
Xbank0  bank0   vdd     vdd     0       sg13g2_buf_1

* ------------------------------------------------------------------------------
* Plant
* ------------------------------------------------------------------------------

* The detector output rises 5 mV a code and settles through 2 kohm and
* 1 pF. The reference sits half a step above code 18, so the search must
* end at 18.
.param step=5m base=0.30 target=18
Bdet    det_s   0       v = base + step*(16*v(code4) + 8*v(code3) + 4*v(code2)
+                           + 2*v(code1) + v(code0))/{vdd}
Rdet    det_s   det     2k
Cdet    det     0       1p
Vref    ref_s   0       {base + step*(target + 0.5)}
Rref    ref_s   ref     2k
Cref    ref     0       1p

* ------------------------------------------------------------------------------
* Comparator and engine
* ------------------------------------------------------------------------------

Xcmp    vdd     0       clk     det     ref     dec     hq_comparator
Xcal    vdd     0       clk     rst_n   band    bank2   bank1   bank0   dec
+       code4   code3   code2   code1   code0   busy    railed  hq_cal_engine

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
save code4 code3 code2 code1 code0 busy railed vdd
tran 10p 200n
let half = 0.5*v(vdd)[0]
let bits = 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let busy_level = v(busy) gt half
let railed_level = v(railed) gt half
meas tran final_code find bits at=198n
meas tran final_busy find busy_level at=198n
meas tran final_railed find railed_level at=198n
meas tran hold_code find bits at=60n
.endc

.end

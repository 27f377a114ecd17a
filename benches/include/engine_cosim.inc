* ==============================================================================
* engine_cosim.inc   Calibration engine through d_cosim with kit buffers
* ==============================================================================

* vdd vss           supplies of the buffers
* clk rst_n         clock and active-low reset, 0 or VDD
* band              band select, 0 or VDD
* bank2 bank1 bank0 bank code, 0 or VDD
* dec               comparator decision
* code4 .. code0    tail code, MSB first
* busy railed       search status

.subckt hq_cal_engine vdd vss clk rst_n band bank2 bank1 bank0 dec
+                     code4 code3 code2 code1 code0 busy railed

* ------------------------------------------------------------------------------
* Input buffer and bridges
* ------------------------------------------------------------------------------
* The bench drives clk, rst_n, band and bank from kit buffers, so the bridges
* sense those nets directly. dec keeps a kit buffer, the flip-flop input that
* loads the comparator in the engine.
Xbdec   dec_b   dec     vdd     vss     sg13g2_buf_1

* One threshold only. A bridge with in_low below in_high passes X between
* them, and the engine's posedge would then fire on 0 to X and on X to 1.
Ain     [clk rst_n band bank2 bank1 bank0 dec_b]
+       [clk_d rst_d band_d bank2_d bank1_d bank0_d dec_d] engine_in
.model engine_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

* ------------------------------------------------------------------------------
* Engine
* ------------------------------------------------------------------------------

Aengine [clk_d rst_d band_d bank2_d bank1_d bank0_d dec_d]
+       [code4_d code3_d code2_d code1_d code0_d busy_d railed_d] engine_logic
.model engine_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/hq_cal_cosim.vvp"]

* ------------------------------------------------------------------------------
* Output bridges and buffers
* ------------------------------------------------------------------------------
* The code bits drive both tails' bit switches through kit buffers. busy and
* railed leave the bench unloaded, so they come from the bridge alone.
Aout    [code4_d code3_d code2_d code1_d code0_d]
+       [code4_a code3_a code2_a code1_a code0_a] engine_out
Astatus [busy_d railed_d] [busy railed] engine_out
.model engine_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

Xbc4    code4   code4_a vdd     vss     sg13g2_buf_1
Xbc3    code3   code3_a vdd     vss     sg13g2_buf_1
Xbc2    code2   code2_a vdd     vss     sg13g2_buf_1
Xbc1    code1   code1_a vdd     vss     sg13g2_buf_1
Xbc0    code0   code0_a vdd     vss     sg13g2_buf_1

.ends hq_cal_engine

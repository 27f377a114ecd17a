* ==============================================================================
* static.inc   Fixed band, bank, tail code and tuning voltage
* ==============================================================================
*
* Parameters band, bank2..bank0 and code4..code0 are 0 or 1. Each level
* reaches the IP through a kit buffer, as it would from the engine, and the
* decision drives the buffer that the engine's input would be.

Vtune   vts      0  {vtune_v}
xdecbuf  decb    dec      vdl 0  sg13g2_buf_1

Vband   band_s   0  {band  * vdd}
Vbank2  bank2_s  0  {bank2 * vdd}
Vbank1  bank1_s  0  {bank1 * vdd}
Vbank0  bank0_s  0  {bank0 * vdd}
Vcode4  code4_s  0  {code4 * vdd}
Vcode3  code3_s  0  {code3 * vdd}
Vcode2  code2_s  0  {code2 * vdd}
Vcode1  code1_s  0  {code1 * vdd}
Vcode0  code0_s  0  {code0 * vdd}

xbband   band   band_s   vdl 0  sg13g2_buf_1
xbbank2  bank2  bank2_s  vdl 0  sg13g2_buf_1
xbbank1  bank1  bank1_s  vdl 0  sg13g2_buf_1
xbbank0  bank0  bank0_s  vdl 0  sg13g2_buf_1
xbcode4  code4  code4_s  vdl 0  sg13g2_buf_1
xbcode3  code3  code3_s  vdl 0  sg13g2_buf_1
xbcode2  code2  code2_s  vdl 0  sg13g2_buf_1
xbcode1  code1  code1_s  vdl 0  sg13g2_buf_1
xbcode0  code0  code0_s  vdl 0  sg13g2_buf_1

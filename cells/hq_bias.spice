* ==============================================================================
* hq_bias.spice   Tail and detector bias from the reference current
* ==============================================================================

.subckt hq_bias vdd vss iref band vbn vbd

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Long channels for matching and output resistance. The PMOS diode runs at
* 150 uA, three times iref, so pg charges its hold capacitor and the gate of
* xpv soon after power-up.
xmr   iref  iref  vss  vss  sg13_lv_nmos  w=10u   l=1u    ng=2   as=3p     ad=3p     ps=14u   pd=14u
xmk   pg    iref  vss  vss  sg13_lv_nmos  w=30u   l=1u    ng=6   as=9p     ad=9p     ps=42u   pd=42u
xpd   pg    pg    vdd  vdd  sg13_lv_pmos  w=30u   l=0.5u  ng=6   as=9p     ad=9p     ps=42u   pd=42u

* Holds the mirror's Vsg while a vbn dip couples through the gate-drain
* capacitance of xpv, which the diode alone restores only slowly
xcg   vdd   pg    cap_cmim  w=28u   l=28u

* ------------------------------------------------------------------------------
* Tail gate bias
* ------------------------------------------------------------------------------
* 1.875 mA PMOS source (12.5 units of xpd) into a diode at the DAC's own
* length and finger width, so vbn tracks the DAC over process and
* temperature. The DAC drain sits near 0.11 V in triode at ss_cold, where the
* full scale is 22.7 mA. The leg was 1.5 mA, which left band 0 and band 1
* railed at 31 at ss_hot (21.7 mA); 1 mA had left the code step 1 % short
* after one cycle at ss_cold.
xpv   vbn   pg    vdd  vdd  sg13_lv_pmos  w=375u  l=0.5u  ng=75  as=112.5p ad=112.5p ps=450u  pd=450u
xmd   vbn   vbn   vss  vss  sg13_lv_nmos  w=60u   l=0.13u ng=12  as=18p    ad=18p    ps=127u  pd=127u

* ------------------------------------------------------------------------------
* Full scale that follows the band
* ------------------------------------------------------------------------------
* Band 0 needs less tail current than band 1 for the same swing, so in band 0
* a second diode, a sixth of xmd's width, shares the leg and sets the DAC's
* full scale to 0.86 of band 1's. Its low end must still search unrailed at
* ss_hot, where the detector reads about 3 % low, which costs band 0 some
* resolution at tt (note on the band plan). The gate of xmh stays on vbn in
* both bands, so a band change moves no gate charge; only its drain is
* switched. xsh drops a few mV at 0.27 mA, which leaves xmh in saturation.
* A band change moves vbn within a fraction of a nanosecond (16 mS of each
* diode into the DAC gates), far inside the engine's restart.
xmh   vbh   vbn   vss  vss  sg13_lv_nmos  w=10u   l=0.13u ng=2   as=3p     ad=3p     ps=22u   pd=22u
xsh   vbn   bandb vbh  vss  sg13_lv_nmos  w=40u   l=0.13u ng=8   as=12p    ad=12p    ps=86u   pd=86u
xbip  bandb band  vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1   as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xbin  bandb band  vss  vss  sg13_lv_nmos  w=1u    l=0.13u ng=1   as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* Small on purpose. The gates of the bits already on hold most of the charge,
* and a larger reservoir only slows the recovery through xmd (about 16 mS), so
* a deep, short dip is accepted for settling within one clock cycle.
xcr   vbn   vss   cap_cmim  w=20u   l=20u

* ------------------------------------------------------------------------------
* Detector sink bias
* ------------------------------------------------------------------------------
xpb   vbd   pg    vdd  vdd  sg13_lv_pmos  w=10u   l=0.5u  ng=2   as=3p     ad=3p     ps=14u   pd=14u
xmb   vbd   vbd   vss  vss  sg13_lv_nmos  w=10u   l=1u    ng=2   as=3p     ad=3p     ps=14u   pd=14u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_vbn  vbn  vss  cparasitic  c=30f

.ends hq_bias

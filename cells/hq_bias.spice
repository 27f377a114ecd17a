* ==============================================================================
* hq_bias.spice   Tail and detector bias from the reference current
* ==============================================================================

.subckt hq_bias vdd vss iref vbn vbd

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* Long channels for matching and output resistance. The PMOS diode runs at
* 100 uA, twice iref, so pg charges its hold capacitor soon after power-up.
xmr   iref  iref  vss  vss  sg13_lv_nmos  w=10u   l=1u    ng=2   as=3p     ad=3p     ps=14u   pd=14u
xmk   pg    iref  vss  vss  sg13_lv_nmos  w=20u   l=1u    ng=4   as=6p     ad=6p     ps=28u   pd=28u
xpd   pg    pg    vdd  vdd  sg13_lv_pmos  w=20u   l=0.5u  ng=4   as=6p     ad=6p     ps=28u   pd=28u

* Holds the mirror's Vsg while a vbn dip couples through the gate-drain
* capacitance of xpv, which the diode alone restores only slowly
xcg   vdd   pg    cap_cmim  w=28u   l=28u

* ------------------------------------------------------------------------------
* Tail gate bias
* ------------------------------------------------------------------------------
* 1 mA PMOS source (10 units of xpd) into a diode at the DAC's own length and
* finger width, so vbn tracks the DAC over process and temperature. The width
* sets a full scale of 16 mA at tt with the DAC drain at 0.31 V.
xpv   vbn   pg    vdd  vdd  sg13_lv_pmos  w=200u  l=0.5u  ng=40  as=60p    ad=60p    ps=240u  pd=240u
xmd   vbn   vbn   vss  vss  sg13_lv_nmos  w=67.6u l=0.13u ng=13  as=20.3p  ad=20.3p  ps=143u  pd=143u

* Small on purpose. The gates of the bits already on hold most of the charge,
* and a larger reservoir only slows the recovery through xmd (about 8 mS), so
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

* ==============================================================================
* hq_core.spice   Quadrature oscillator core with coupling network
* ==============================================================================

.subckt hq_core vdd vss tail_i tail_q vtune band bank2 bank1 bank0
+ ip in icp icn isp isn qp qn qcp qcn qsp qsn s1 s2 s3 s4 cmb out trap shunt

* ------------------------------------------------------------------------------
* Cross-coupled pairs
* ------------------------------------------------------------------------------
* Six emitters a side keep the tail peak under 2.7 mA per emitter unit up to
* 16 mA. Each side is six Nx=1 instances, not one Nx=6, because the kit draws
* one area factor (10 %) per instance whatever Nx, and six draws average to
* about 4 %.
* Each base is fed from the opposite end through Cc. Cc against the base
* input capacitance divides the end swing by about 0.23, which with the
* collector taps at 0.61 keeps the base-collector forward bias near 0.5 V at
* 1.3 V differential peak. A divider near 0.2 lets the coupling network pull
* the cores out of quadrature, so Cc is not made smaller. 4 um, not 3.3 um,
* because the drawn base lines and sense feeds add about 27 fF on each base:
* at 3.3 um the drawn core swung 0.99 V in band 1 at code 15 where the
* schematic swung 1.27 V.
* The short base returns keep the base current drop small, so the emitters
* stay above the 0.10 V that the tail DAC needs at ss_cold.
XQip1   icp  bip  tail_i  vss  npn13G2  Nx=1
XQip2   icp  bip  tail_i  vss  npn13G2  Nx=1
XQip3   icp  bip  tail_i  vss  npn13G2  Nx=1
XQip4   icp  bip  tail_i  vss  npn13G2  Nx=1
XQip5   icp  bip  tail_i  vss  npn13G2  Nx=1
XQip6   icp  bip  tail_i  vss  npn13G2  Nx=1
XQin1   icn  bin  tail_i  vss  npn13G2  Nx=1
XQin2   icn  bin  tail_i  vss  npn13G2  Nx=1
XQin3   icn  bin  tail_i  vss  npn13G2  Nx=1
XQin4   icn  bin  tail_i  vss  npn13G2  Nx=1
XQin5   icn  bin  tail_i  vss  npn13G2  Nx=1
XQin6   icn  bin  tail_i  vss  npn13G2  Nx=1
XCcip   in   bip  cap_cmim  w=4u     l=4u
XCcin   ip   bin  cap_cmim  w=4u     l=4u
XRbip   vdd  bip  vss  rppd  w=0.5u  l=3u
XRbin   vdd  bin  vss  rppd  w=0.5u  l=3u

XQqp1   qcp  bqp  tail_q  vss  npn13G2  Nx=1
XQqp2   qcp  bqp  tail_q  vss  npn13G2  Nx=1
XQqp3   qcp  bqp  tail_q  vss  npn13G2  Nx=1
XQqp4   qcp  bqp  tail_q  vss  npn13G2  Nx=1
XQqp5   qcp  bqp  tail_q  vss  npn13G2  Nx=1
XQqp6   qcp  bqp  tail_q  vss  npn13G2  Nx=1
XQqn1   qcn  bqn  tail_q  vss  npn13G2  Nx=1
XQqn2   qcn  bqn  tail_q  vss  npn13G2  Nx=1
XQqn3   qcn  bqn  tail_q  vss  npn13G2  Nx=1
XQqn4   qcn  bqn  tail_q  vss  npn13G2  Nx=1
XQqn5   qcn  bqn  tail_q  vss  npn13G2  Nx=1
XQqn6   qcn  bqn  tail_q  vss  npn13G2  Nx=1
XCcqp   qn   bqp  cap_cmim  w=4u     l=4u
XCcqn   qp   bqn  cap_cmim  w=4u     l=4u
XRbqp   vdd  bqp  vss  rppd  w=0.5u  l=3u
XRbqn   vdd  bqn  vss  rppd  w=0.5u  l=3u

* ------------------------------------------------------------------------------
* Sense selection
* ------------------------------------------------------------------------------
* Each base also takes the other tank's end through 2 kohm. Against the base
* capacitance the injected current lags that end by nearly 90 degrees, so it
* adds energy to the tanks when I leads Q and takes the same when Q leads.
* Without it, band 1 at ss_cold holds only the wrong sense. 2 kohm loads each
* end far less than the 120 to 145 ohm tank.
XRxip   qp   bip  vss  rppd  w=0.5u  l=3.6u
XRxin   qn   bin  vss  rppd  w=0.5u  l=3.6u
XRxqp   in   bqp  vss  rppd  w=0.5u  l=3.6u
XRxqn   ip   bqn  vss  rppd  w=0.5u  l=3.6u

* ------------------------------------------------------------------------------
* Varactors
* ------------------------------------------------------------------------------
* Inversion-mode NMOS, so a low vtune gives the largest capacitance and the
* lowest frequency. Each gate is AC-coupled to its end and held at vbv,
* because a gate on the end reaches 1.83 V over its channel at 1.32 V with
* vtune at 0.15 V, above the thin oxide's 1.6 V. The gate now peaks near vbv
* plus the end swing, about 1.4 V over the channel.
* 10 um, not wider, because the drawn core adds about 11 fF on each gate
* node and band 1 must still reach 27 GHz extracted.
XVip    vtune  gip  vtune  vss  sg13_lv_nmos  w=10u  l=0.5u  ng=2  as=3.4p   ad=1.9p   ps=21.4u  pd=10.8u
XVin    vtune  gin  vtune  vss  sg13_lv_nmos  w=10u  l=0.5u  ng=2  as=3.4p   ad=1.9p   ps=21.4u  pd=10.8u
XVqp    vtune  gqp  vtune  vss  sg13_lv_nmos  w=10u  l=0.5u  ng=2  as=3.4p   ad=1.9p   ps=21.4u  pd=10.8u
XVqn    vtune  gqn  vtune  vss  sg13_lv_nmos  w=10u  l=0.5u  ng=2  as=3.4p   ad=1.9p   ps=21.4u  pd=10.8u

* 0.4 pF, about six times the largest varactor capacitance
XCvip   ip     gip  cap_cmim  w=16u  l=16u
XCvin   in     gin  cap_cmim  w=16u  l=16u
XCvqp   qp     gqp  cap_cmim  w=16u  l=16u
XCvqn   qn     gqn  cap_cmim  w=16u  l=16u

* 20 kohm gate feeds, far above the tank impedance
XRvip   vbv    gip  vss  rppd  w=0.5u  l=40u
XRvin   vbv    gin  vss  rppd  w=0.5u  l=40u
XRvqp   vbv    gqp  vss  rppd  w=0.5u  l=40u
XRvqn   vbv    gqn  vss  rppd  w=0.5u  l=40u

* Gate bias, 0.76 of VDD from about 100 kohm. A higher ratio lowers the
* range, but the stress at the bottom of vtune rises with vbv.
XRvt    vdd    vbv  vss  rppd  w=0.5u  l=46u
XRvb    vbv    vss  vss  rppd  w=0.5u  l=146u
* reservoir for the gates' common mode
XCvb    vbv    vss  cap_cmim  w=20u  l=20u

* ------------------------------------------------------------------------------
* Capacitor banks
* ------------------------------------------------------------------------------
* Binary MIM pairs behind a differential switch. The switch channel is held at
* ground by rppd, so a logic high on the bit turns it fully on. The MIMs are
* about 1.33 times the first binary set (LSB about 10 fF per end), so that
* band 0, bank 7 stays below 21 GHz at ss_cold_bcs. Each switch keeps its
* branch Q near 15 at 24 GHz.
XCi0p   ip    ci0p  cap_cmim  w=4.0u   l=4.0u
XCi0n   in    ci0n  cap_cmim  w=4.0u   l=4.0u
XSi0    ci0p  bank0  ci0n  vss  sg13_lv_nmos  w=16u  l=0.13u  ng=4   as=4.24p  ad=3.04p  ps=26.1u  pd=17.5u
XRi0p   ci0p  vss  vss  rppd  w=0.5u  l=20u
XRi0n   ci0n  vss  vss  rppd  w=0.5u  l=20u
XCi1p   ip    ci1p  cap_cmim  w=5.8u   l=5.8u
XCi1n   in    ci1n  cap_cmim  w=5.8u   l=5.8u
XSi1    ci1p  bank1  ci1n  vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8   as=7.28p  ad=6.08p  ps=43.6u  pd=35u
XRi1p   ci1p  vss  vss  rppd  w=0.5u  l=20u
XRi1n   ci1n  vss  vss  rppd  w=0.5u  l=20u
XCi2p   ip    ci2p  cap_cmim  w=8.2u   l=8.2u
XCi2n   in    ci2n  cap_cmim  w=8.2u   l=8.2u
XSi2    ci2p  bank2  ci2n  vss  sg13_lv_nmos  w=64u  l=0.13u  ng=16  as=13.4p  ad=12.2p  ps=78.7u  pd=70.1u
XRi2p   ci2p  vss  vss  rppd  w=0.5u  l=20u
XRi2n   ci2n  vss  vss  rppd  w=0.5u  l=20u

XCq0p   qp    cq0p  cap_cmim  w=4.0u   l=4.0u
XCq0n   qn    cq0n  cap_cmim  w=4.0u   l=4.0u
XSq0    cq0p  bank0  cq0n  vss  sg13_lv_nmos  w=16u  l=0.13u  ng=4   as=4.24p  ad=3.04p  ps=26.1u  pd=17.5u
XRq0p   cq0p  vss  vss  rppd  w=0.5u  l=20u
XRq0n   cq0n  vss  vss  rppd  w=0.5u  l=20u
XCq1p   qp    cq1p  cap_cmim  w=5.8u   l=5.8u
XCq1n   qn    cq1n  cap_cmim  w=5.8u   l=5.8u
XSq1    cq1p  bank1  cq1n  vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8   as=7.28p  ad=6.08p  ps=43.6u  pd=35u
XRq1p   cq1p  vss  vss  rppd  w=0.5u  l=20u
XRq1n   cq1n  vss  vss  rppd  w=0.5u  l=20u
XCq2p   qp    cq2p  cap_cmim  w=8.2u   l=8.2u
XCq2n   qn    cq2n  cap_cmim  w=8.2u   l=8.2u
XSq2    cq2p  bank2  cq2n  vss  sg13_lv_nmos  w=64u  l=0.13u  ng=16  as=13.4p  ad=12.2p  ps=78.7u  pd=70.1u
XRq2p   cq2p  vss  vss  rppd  w=0.5u  l=20u
XRq2n   cq2n  vss  vss  rppd  w=0.5u  l=20u

* ------------------------------------------------------------------------------
* Band switches
* ------------------------------------------------------------------------------
* The switch taps sit at VDD, so the channel is AC-coupled through 8 pF MIMs
* and held at ground by rppd. 300 um gives 2.1 ohm (2.5 ohm at ss_cold), above
* the planned 1.5 ohm, because a wider switch loads band 0 with enough off
* capacitance to open a gap between the bands.
* The supply ramp lifts an open switch's channel to VDD through the MIMs, and
* rppd alone takes about 40 ns to return it. The 10 um clamps pull it to
* ground as soon as band is high, so a start in band 1 has its band.
XCwip   isp   cwip  cap_cmim  w=73u  l=73u
XCwin   isn   cwin  cap_cmim  w=73u  l=73u
XSwi    cwip  band  cwin  vss  sg13_lv_nmos  w=600u  l=0.13u  ng=120 as=114p   ad=115.5p ps=646u  pd=656u
XRwip   cwip  vss  vss  rppd  w=0.5u  l=10u
XRwin   cwin  vss  vss  rppd  w=0.5u  l=10u
XKwip   cwip  band  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=2
XKwin   cwin  band  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=2

XCwqp   qsp   cwqp  cap_cmim  w=73u  l=73u
XCwqn   qsn   cwqn  cap_cmim  w=73u  l=73u
XSwq    cwqp  band  cwqn  vss  sg13_lv_nmos  w=600u  l=0.13u  ng=120 as=114p   ad=115.5p ps=646u  pd=656u
XRwqp   cwqp  vss  vss  rppd  w=0.5u  l=10u
XRwqn   cwqn  vss  vss  rppd  w=0.5u  l=10u
XKwqp   cwqp  band  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=2
XKwqn   cwqn  band  vss  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=2

* ------------------------------------------------------------------------------
* Coupling network
* ------------------------------------------------------------------------------
* Ring order ip, qp, in, qn, with each gate on the phase 90 degrees after its
* drain. 32 um gives a quadrature injection ratio of 0.37. The channels carry
* no DC current, so cmb settles where they conduct only near the peaks (about
* 1.0 V at typical). Coupling the drains through MIMs with cmb held lower gave
* more fourth harmonic, but the two cores then locked in phase or in antiphase
* instead of in quadrature.
* The network alone holds both quadrature senses in band 1. The base
* resistors above choose I leading.
XK1     ip   qp   s1   vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8  as=7.28p  ad=6.08p  ps=43.6u  pd=35u
XK2     qp   in   s2   vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8  as=7.28p  ad=6.08p  ps=43.6u  pd=35u
XK3     in   qn   s3   vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8  as=7.28p  ad=6.08p  ps=43.6u  pd=35u
XK4     qn   ip   s4   vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8  as=7.28p  ad=6.08p  ps=43.6u  pd=35u

* ------------------------------------------------------------------------------
* Output network
* ------------------------------------------------------------------------------
* A 0.3 pF DC block, a parallel trap in series and a series trap to ground,
* both traps at 48 GHz with the inductors of hq_output_inductor. The second
* harmonic that I/Q mismatch leaves at cmb stays out of the load. At 96 GHz
* the shunt trap is inductive and raises the fourth harmonic by about 2 dB.
XCout    cmb    trap  cap_cmim  w=14u    l=14u
XCtrap   trap   out   cap_cmim  w=8.5u   l=8.5u
XCshunt  shunt  vss   cap_cmim  w=8.5u   l=8.5u

.ends hq_core

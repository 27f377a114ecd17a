* ==============================================================================
* hq_tail.spice   Five-bit binary tail DAC pair with shared bit switches
* ==============================================================================

.subckt hq_tail vdd vss tail_i tail_q vbn c4 c3 c2 c1 c0

* ------------------------------------------------------------------------------
* Current devices
* ------------------------------------------------------------------------------
* One device a bit and a tail, 40 um (8 fingers of 5 um) per LSB at
* L = 0.13 um. Minimum length keeps the gate charge that a switching bit
* takes from vbn small. A longer channel buys little headroom, because DIBL
* rather than overdrive sets the slope below 0.3 V. With the drain at
* 0.12 V, code 31 at ss_cold gives 72 % of its tt current. The I and Q
* devices are separate instances, so each tail draws its own mismatch.
xm4i  tail_i  g4  vss  vss  sg13_lv_nmos  w=640u  l=0.13u  ng=128  as=192p   ad=192p   ps=768u  pd=768u
xm3i  tail_i  g3  vss  vss  sg13_lv_nmos  w=320u  l=0.13u  ng=64   as=96p    ad=96p    ps=384u  pd=384u
xm2i  tail_i  g2  vss  vss  sg13_lv_nmos  w=160u  l=0.13u  ng=32   as=48p    ad=48p    ps=192u  pd=192u
xm1i  tail_i  g1  vss  vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16   as=24p    ad=24p    ps=96u   pd=96u
xm0i  tail_i  g0  vss  vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8    as=12p    ad=12p    ps=48u   pd=48u

xm4q  tail_q  g4  vss  vss  sg13_lv_nmos  w=640u  l=0.13u  ng=128  as=192p   ad=192p   ps=768u  pd=768u
xm3q  tail_q  g3  vss  vss  sg13_lv_nmos  w=320u  l=0.13u  ng=64   as=96p    ad=96p    ps=384u  pd=384u
xm2q  tail_q  g2  vss  vss  sg13_lv_nmos  w=160u  l=0.13u  ng=32   as=48p    ad=48p    ps=192u  pd=192u
xm1q  tail_q  g1  vss  vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16   as=24p    ad=24p    ps=96u   pd=96u
xm0q  tail_q  g0  vss  vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8    as=12p    ad=12p    ps=48u   pd=48u

* ------------------------------------------------------------------------------
* Bit switches
* ------------------------------------------------------------------------------
* Each gate is driven by an inverter powered from vbn (xs). Its PMOS cannot
* turn on before its NMOS turns off, because vbn less |Vtp| lies below Vtn, so
* the switch never shorts vbn to vss. The PMOS sits in its own n-well at vbn.
* Its Vsg is only vbn, so the NMOS stack xt, gated by c and by its twice
* inverted copy a, carries the first part of the charge. The stack opens on
* the falling input edge, before the pulldown closes. Widths follow the bit
* weight. One switch a bit drives the gates of both DACs, so its devices are
* twice the width that one DAC would need.
xi4p  b4   c4   vdd  vdd  sg13_lv_pmos  w=24u     l=0.13u  ng=12   as=7.2p     ad=7.2p     ps=55.2u    pd=55.2u
xi4n  b4   c4   vss  vss  sg13_lv_nmos  w=12u     l=0.13u  ng=6    as=3.6p     ad=3.6p     ps=27.6u    pd=27.6u
xj4p  a4   b4   vdd  vdd  sg13_lv_pmos  w=8u      l=0.13u  ng=4    as=2.4p     ad=2.4p     ps=18.4u    pd=18.4u
xj4n  a4   b4   vss  vss  sg13_lv_nmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u
xs4p  g4   b4   vbn  vbn  sg13_lv_pmos  w=256u    l=0.13u  ng=128  as=76.8p    ad=76.8p    ps=588.8u   pd=588.8u
xs4n  g4   b4   vss  vss  sg13_lv_nmos  w=32u     l=0.13u  ng=16   as=9.6p     ad=9.6p     ps=73.6u    pd=73.6u
xt4a  vbn  a4   h4   vss  sg13_lv_nmos  w=64u     l=0.13u  ng=32   as=19.2p    ad=19.2p    ps=147.2u   pd=147.2u
xt4c  h4   c4   g4   vss  sg13_lv_nmos  w=64u     l=0.13u  ng=32   as=19.2p    ad=19.2p    ps=147.2u   pd=147.2u

xi3p  b3   c3   vdd  vdd  sg13_lv_pmos  w=16u     l=0.13u  ng=8    as=4.8p     ad=4.8p     ps=36.8u    pd=36.8u
xi3n  b3   c3   vss  vss  sg13_lv_nmos  w=8u      l=0.13u  ng=4    as=2.4p     ad=2.4p     ps=18.4u    pd=18.4u
xj3p  a3   b3   vdd  vdd  sg13_lv_pmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u
xj3n  a3   b3   vss  vss  sg13_lv_nmos  w=2u      l=0.13u  ng=2    as=0.6p     ad=0.6p     ps=5.2u     pd=5.2u
xs3p  g3   b3   vbn  vbn  sg13_lv_pmos  w=128u    l=0.13u  ng=64   as=38.4p    ad=38.4p    ps=294.4u   pd=294.4u
xs3n  g3   b3   vss  vss  sg13_lv_nmos  w=16u     l=0.13u  ng=8    as=4.8p     ad=4.8p     ps=36.8u    pd=36.8u
xt3a  vbn  a3   h3   vss  sg13_lv_nmos  w=32u     l=0.13u  ng=16   as=9.6p     ad=9.6p     ps=73.6u    pd=73.6u
xt3c  h3   c3   g3   vss  sg13_lv_nmos  w=32u     l=0.13u  ng=16   as=9.6p     ad=9.6p     ps=73.6u    pd=73.6u

xi2p  b2   c2   vdd  vdd  sg13_lv_pmos  w=8u      l=0.13u  ng=4    as=2.4p     ad=2.4p     ps=18.4u    pd=18.4u
xi2n  b2   c2   vss  vss  sg13_lv_nmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u
xj2p  a2   b2   vdd  vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=2    as=0.6p     ad=0.6p     ps=5.2u     pd=5.2u
xj2n  a2   b2   vss  vss  sg13_lv_nmos  w=1u      l=0.13u  ng=2    as=0.3p     ad=0.3p     ps=3.2u     pd=3.2u
xs2p  g2   b2   vbn  vbn  sg13_lv_pmos  w=64u     l=0.13u  ng=32   as=19.2p    ad=19.2p    ps=147.2u   pd=147.2u
xs2n  g2   b2   vss  vss  sg13_lv_nmos  w=8u      l=0.13u  ng=4    as=2.4p     ad=2.4p     ps=18.4u    pd=18.4u
xt2a  vbn  a2   h2   vss  sg13_lv_nmos  w=16u     l=0.13u  ng=8    as=4.8p     ad=4.8p     ps=36.8u    pd=36.8u
xt2c  h2   c2   g2   vss  sg13_lv_nmos  w=16u     l=0.13u  ng=8    as=4.8p     ad=4.8p     ps=36.8u    pd=36.8u

xi1p  b1   c1   vdd  vdd  sg13_lv_pmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u
xi1n  b1   c1   vss  vss  sg13_lv_nmos  w=2u      l=0.13u  ng=2    as=0.6p     ad=0.6p     ps=5.2u     pd=5.2u
xj1p  a1   b1   vdd  vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=2    as=0.6p     ad=0.6p     ps=5.2u     pd=5.2u
xj1n  a1   b1   vss  vss  sg13_lv_nmos  w=1u      l=0.13u  ng=2    as=0.3p     ad=0.3p     ps=3.2u     pd=3.2u
xs1p  g1   b1   vbn  vbn  sg13_lv_pmos  w=32u     l=0.13u  ng=16   as=9.6p     ad=9.6p     ps=73.6u    pd=73.6u
xs1n  g1   b1   vss  vss  sg13_lv_nmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u
xt1a  vbn  a1   h1   vss  sg13_lv_nmos  w=8u      l=0.13u  ng=4    as=2.4p     ad=2.4p     ps=18.4u    pd=18.4u
xt1c  h1   c1   g1   vss  sg13_lv_nmos  w=8u      l=0.13u  ng=4    as=2.4p     ad=2.4p     ps=18.4u    pd=18.4u

xi0p  b0   c0   vdd  vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=2    as=0.6p     ad=0.6p     ps=5.2u     pd=5.2u
xi0n  b0   c0   vss  vss  sg13_lv_nmos  w=1u      l=0.13u  ng=2    as=0.3p     ad=0.3p     ps=3.2u     pd=3.2u
xj0p  a0   b0   vdd  vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=2    as=0.6p     ad=0.6p     ps=5.2u     pd=5.2u
xj0n  a0   b0   vss  vss  sg13_lv_nmos  w=1u      l=0.13u  ng=2    as=0.3p     ad=0.3p     ps=3.2u     pd=3.2u
xs0p  g0   b0   vbn  vbn  sg13_lv_pmos  w=16u     l=0.13u  ng=8    as=4.8p     ad=4.8p     ps=36.8u    pd=36.8u
xs0n  g0   b0   vss  vss  sg13_lv_nmos  w=2u      l=0.13u  ng=2    as=0.6p     ad=0.6p     ps=5.2u     pd=5.2u
xt0a  vbn  a0   h0   vss  sg13_lv_nmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u
xt0c  h0   c0   g0   vss  sg13_lv_nmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_tail_i  tail_i  vss  cparasitic  c=40f
xcw_tail_q  tail_q  vss  cparasitic  c=40f
xcw_vbn     vbn     vss  cparasitic  c=40f

.ends hq_tail

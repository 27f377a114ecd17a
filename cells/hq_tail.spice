* ==============================================================================
* hq_tail.spice   Five-bit binary tail DAC
* ==============================================================================

.subckt hq_tail vdd vss tail vbn c4 c3 c2 c1 c0

* ------------------------------------------------------------------------------
* Current devices
* ------------------------------------------------------------------------------
* One device a bit, 40 um (8 fingers of 5 um) per LSB at L = 0.13 um. Minimum
* length keeps the gate charge that a switching bit takes from vbn small. A
* longer channel buys little headroom, because DIBL rather than overdrive sets
* the slope below 0.3 V. With the drain at 0.12 V, code 31 at ss_cold gives
* 72 % of its tt current.
xm4  tail  g4  vss  vss  sg13_lv_nmos  w=640u  l=0.13u  ng=128  as=192p   ad=192p   ps=768u  pd=768u
xm3  tail  g3  vss  vss  sg13_lv_nmos  w=320u  l=0.13u  ng=64   as=96p    ad=96p    ps=384u  pd=384u
xm2  tail  g2  vss  vss  sg13_lv_nmos  w=160u  l=0.13u  ng=32   as=48p    ad=48p    ps=192u  pd=192u
xm1  tail  g1  vss  vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16   as=24p    ad=24p    ps=96u   pd=96u
xm0  tail  g0  vss  vss  sg13_lv_nmos  w=40u   l=0.13u  ng=8    as=12p    ad=12p    ps=48u   pd=48u

* ------------------------------------------------------------------------------
* Bit switches
* ------------------------------------------------------------------------------
* Each gate is driven by an inverter powered from vbn (xs). Its PMOS cannot
* turn on before its NMOS turns off, because vbn less |Vtp| lies below Vtn, so
* the switch never shorts vbn to vss. The PMOS sits in its own n-well at vbn.
* Its Vsg is only vbn, so the NMOS stack xt, gated by c and by its twice
* inverted copy a, carries the first part of the charge. The stack opens on
* the falling input edge, before the pulldown closes. Widths follow the bit
* weight.
xi4p  b4   c4   vdd  vdd  sg13_lv_pmos  w=12u     l=0.13u  ng=6    as=3.6p     ad=3.6p     ps=27.6u    pd=27.6u
xi4n  b4   c4   vss  vss  sg13_lv_nmos  w=6u      l=0.13u  ng=3    as=1.8p     ad=1.8p     ps=13.8u    pd=13.8u
xj4p  a4   b4   vdd  vdd  sg13_lv_pmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u
xj4n  a4   b4   vss  vss  sg13_lv_nmos  w=2u      l=0.13u  ng=1    as=0.6p     ad=0.6p     ps=4.6u     pd=4.6u
xs4p  g4   b4   vbn  vbn  sg13_lv_pmos  w=128u    l=0.13u  ng=64   as=38.4p    ad=38.4p    ps=294.4u   pd=294.4u
xs4n  g4   b4   vss  vss  sg13_lv_nmos  w=16u     l=0.13u  ng=8    as=4.8p     ad=4.8p     ps=36.8u    pd=36.8u
xt4a  vbn  a4   h4   vss  sg13_lv_nmos  w=32u     l=0.13u  ng=16   as=9.6p     ad=9.6p     ps=73.6u    pd=73.6u
xt4c  h4   c4   g4   vss  sg13_lv_nmos  w=32u     l=0.13u  ng=16   as=9.6p     ad=9.6p     ps=73.6u    pd=73.6u

xi3p  b3   c3   vdd  vdd  sg13_lv_pmos  w=8u      l=0.13u  ng=4    as=2.4p     ad=2.4p     ps=18.4u    pd=18.4u
xi3n  b3   c3   vss  vss  sg13_lv_nmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u
xj3p  a3   b3   vdd  vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=1    as=0.6p     ad=0.6p     ps=4.6u     pd=4.6u
xj3n  a3   b3   vss  vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1    as=0.3p     ad=0.3p     ps=2.6u     pd=2.6u
xs3p  g3   b3   vbn  vbn  sg13_lv_pmos  w=64u     l=0.13u  ng=32   as=19.2p    ad=19.2p    ps=147.2u   pd=147.2u
xs3n  g3   b3   vss  vss  sg13_lv_nmos  w=8u      l=0.13u  ng=4    as=2.4p     ad=2.4p     ps=18.4u    pd=18.4u
xt3a  vbn  a3   h3   vss  sg13_lv_nmos  w=16u     l=0.13u  ng=8    as=4.8p     ad=4.8p     ps=36.8u    pd=36.8u
xt3c  h3   c3   g3   vss  sg13_lv_nmos  w=16u     l=0.13u  ng=8    as=4.8p     ad=4.8p     ps=36.8u    pd=36.8u

xi2p  b2   c2   vdd  vdd  sg13_lv_pmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u
xi2n  b2   c2   vss  vss  sg13_lv_nmos  w=2u      l=0.13u  ng=1    as=0.6p     ad=0.6p     ps=4.6u     pd=4.6u
xj2p  a2   b2   vdd  vdd  sg13_lv_pmos  w=1u      l=0.13u  ng=1    as=0.3p     ad=0.3p     ps=2.6u     pd=2.6u
xj2n  a2   b2   vss  vss  sg13_lv_nmos  w=0.5u    l=0.13u  ng=1    as=0.15p    ad=0.15p    ps=1.6u     pd=1.6u
xs2p  g2   b2   vbn  vbn  sg13_lv_pmos  w=32u     l=0.13u  ng=16   as=9.6p     ad=9.6p     ps=73.6u    pd=73.6u
xs2n  g2   b2   vss  vss  sg13_lv_nmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u
xt2a  vbn  a2   h2   vss  sg13_lv_nmos  w=8u      l=0.13u  ng=4    as=2.4p     ad=2.4p     ps=18.4u    pd=18.4u
xt2c  h2   c2   g2   vss  sg13_lv_nmos  w=8u      l=0.13u  ng=4    as=2.4p     ad=2.4p     ps=18.4u    pd=18.4u

xi1p  b1   c1   vdd  vdd  sg13_lv_pmos  w=2u      l=0.13u  ng=1    as=0.6p     ad=0.6p     ps=4.6u     pd=4.6u
xi1n  b1   c1   vss  vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1    as=0.3p     ad=0.3p     ps=2.6u     pd=2.6u
xj1p  a1   b1   vdd  vdd  sg13_lv_pmos  w=1u      l=0.13u  ng=1    as=0.3p     ad=0.3p     ps=2.6u     pd=2.6u
xj1n  a1   b1   vss  vss  sg13_lv_nmos  w=0.5u    l=0.13u  ng=1    as=0.15p    ad=0.15p    ps=1.6u     pd=1.6u
xs1p  g1   b1   vbn  vbn  sg13_lv_pmos  w=16u     l=0.13u  ng=8    as=4.8p     ad=4.8p     ps=36.8u    pd=36.8u
xs1n  g1   b1   vss  vss  sg13_lv_nmos  w=2u      l=0.13u  ng=1    as=0.6p     ad=0.6p     ps=4.6u     pd=4.6u
xt1a  vbn  a1   h1   vss  sg13_lv_nmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u
xt1c  h1   c1   g1   vss  sg13_lv_nmos  w=4u      l=0.13u  ng=2    as=1.2p     ad=1.2p     ps=9.2u     pd=9.2u

xi0p  b0   c0   vdd  vdd  sg13_lv_pmos  w=1u      l=0.13u  ng=1    as=0.3p     ad=0.3p     ps=2.6u     pd=2.6u
xi0n  b0   c0   vss  vss  sg13_lv_nmos  w=0.5u    l=0.13u  ng=1    as=0.15p    ad=0.15p    ps=1.6u     pd=1.6u
xj0p  a0   b0   vdd  vdd  sg13_lv_pmos  w=1u      l=0.13u  ng=1    as=0.3p     ad=0.3p     ps=2.6u     pd=2.6u
xj0n  a0   b0   vss  vss  sg13_lv_nmos  w=0.5u    l=0.13u  ng=1    as=0.15p    ad=0.15p    ps=1.6u     pd=1.6u
xs0p  g0   b0   vbn  vbn  sg13_lv_pmos  w=8u      l=0.13u  ng=4    as=2.4p     ad=2.4p     ps=18.4u    pd=18.4u
xs0n  g0   b0   vss  vss  sg13_lv_nmos  w=1u      l=0.13u  ng=1    as=0.3p     ad=0.3p     ps=2.6u     pd=2.6u
xt0a  vbn  a0   h0   vss  sg13_lv_nmos  w=2u      l=0.13u  ng=1    as=0.6p     ad=0.6p     ps=4.6u     pd=4.6u
xt0c  h0   c0   g0   vss  sg13_lv_nmos  w=2u      l=0.13u  ng=1    as=0.6p     ad=0.6p     ps=4.6u     pd=4.6u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_tail  tail  vss  cparasitic  c=40f
xcw_vbn   vbn   vss  cparasitic  c=20f

.ends hq_tail

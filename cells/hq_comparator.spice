* ==============================================================================
* hq_comparator.spice   PMOS-input StrongARM comparator with SR latch
* ==============================================================================

.subckt hq_comparator vdd vss clk inp inn dec

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------

* The tail and the reset switches both want the inverted clock, so the
* comparator evaluates while clk is high.
XMci_n  clkb  clk   vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMci_p  clkb  clk   vdd   vdd   sg13_lv_pmos w=3u   l=0.13u ng=2 as=0.65p ad=0.44p ps=5.2u  pd=3.6u

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------

* tail switch
XMtail  tail  clkb  vdd   vdd   sg13_lv_pmos w=8u   l=0.13u ng=4 as=1.45p ad=1.16p ps=11.4u pd=9.2u

* Input pair at twice the minimum length for matching. At ss and -20 C it
* still decides within the high phase up to about 0.50 V common mode.
XMinp   pa    inp   tail  vdd   sg13_lv_pmos w=8u   l=0.26u ng=4 as=1.16p ad=1.45p ps=9.2u  pd=11.4u
XMinn   pb    inn   tail  vdd   sg13_lv_pmos w=8u   l=0.26u ng=4 as=1.16p ad=1.45p ps=9.2u  pd=11.4u

* cross-coupled pairs
XMlpa   xa    xb    pa    vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMlpb   xb    xa    pb    vdd   sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMlna   xa    xb    vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMlnb   xb    xa    vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* precharge to ground
XMrxa   xa    clkb  vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMrxb   xb    clkb  vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMrpa   pa    clkb  vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMrpb   pb    clkb  vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u

* wire loads
XCtail  tail  vss   cparasitic c=4f
XCpa    pa    vss   cparasitic c=2f
XCpb    pb    vss   cparasitic c=2f
XCxa    xa    vss   cparasitic c=2f
XCxb    xb    vss   cparasitic c=2f

* ------------------------------------------------------------------------------
* NOR set-reset latch
* ------------------------------------------------------------------------------

* Both core outputs sit low through precharge, which is the hold state of
* a NOR latch. xb rises when inp is above inn and sets q.
XMqp1   qs    xa    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqp2   q     qb    qs    vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMqn1   q     xa    vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMqn2   q     qb    vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u

XMbp1   bs    xb    vdd   vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMbp2   qb    q     bs    vdd   sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMbn1   qb    xb    vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMbn2   qb    q     vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------

XMon    dec   qb    vss   vss   sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.21p ad=0.21p ps=2.06u pd=2.06u
XMop    dec   qb    vdd   vdd   sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.7u  pd=2.7u

.ends hq_comparator

* ==============================================================================
* hq_detector.spice   Peak detector, dummy pair and replica follower
* ==============================================================================

.subckt hq_detector vdd vss ip in qp qn vtarget vbd det ref

* ------------------------------------------------------------------------------
* Peak detector on the I tank
* ------------------------------------------------------------------------------
* Nx = 1 is the smallest follower. It loads each end with about 4.5 fF, plus
* 1.5 fF of wire, against 5 fF in the tank budget.
xqip   vdd    ip     hold_i  vss  npn13G2  Nx=1
xqin   vdd    in     hold_i  vss  npn13G2  Nx=1

* 0.34 pF lets the sink pull the node down at 0.3 V/ns when the swing falls,
* so a search step settles within one 4 ns clock cycle. The 48 GHz droop is
* then about 6 mV, which the ripple filter removes.
xchi   hold_i  vss   cap_cmim  w=15u  l=15u

* Level shift of about 0.56 V at 100 uA (21 squares plus heads). At the trip
* swing det sits near 0.29 V at ss_cold and 0.56 V at ff_hot, inside the
* comparator's input range. The sink's output resistance, about 24 kohm,
* takes current back as det falls, so det moves only about 0.8 V per volt
* of hold. ref is shifted the same way, so the trip holds.
xrli   hold_i  det   vss  rppd  w=1u  l=21u    b=0
* Ripple filter and kickback store. With about 40 fF of sink drain and
* comparator gate, 24 fF settles det in 0.3 ns at tt and 0.35 ns at ss_hot,
* so a search step is within 0.1 % of the trip amplitude at the next
* decision. 54 fF left 0.6 % at ss_hot, where the wcs passives and the heat
* slow this node by a fifth.
xcfi   det     vss   cap_cmim  w=4u   l=4u
xmsi   det     vbd   vss  vss  sg13_lv_nmos  w=20u  l=1u  ng=4   as=6p   ad=6p   ps=42u   pd=42u

* ------------------------------------------------------------------------------
* Dummy on the Q tank
* ------------------------------------------------------------------------------
xqqp   vdd    qp     hold_q  vss  npn13G2  Nx=1
xqqn   vdd    qn     hold_q  vss  npn13G2  Nx=1
xchq   hold_q  vss   cap_cmim  w=15u  l=15u
xrlq   hold_q  detq  vss  rppd  w=1u  l=21u    b=0
xcfq   detq    vss   cap_cmim  w=4u   l=4u
xmsq   detq    vbd   vss  vss  sg13_lv_nmos  w=20u  l=1u  ng=4   as=6p   ad=6p   ps=42u   pd=42u

* ------------------------------------------------------------------------------
* Replica follower
* ------------------------------------------------------------------------------
* One device at the pair's current, so its DC Vbe is the reference that the
* bench offset in vtarget is set against
xqr    vdd    vtarget  hold_r  vss  npn13G2  Nx=1
xchr   hold_r  vss   cap_cmim  w=15u  l=15u
xrlr   hold_r  ref   vss  rppd  w=1u  l=21u    b=0
xcfr   ref     vss   cap_cmim  w=4u   l=4u
xmsr   ref     vbd   vss  vss  sg13_lv_nmos  w=20u  l=1u  ng=4   as=6p   ad=6p   ps=42u   pd=42u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcwip  ip  vss  cparasitic  c=1.5f
xcwin  in  vss  cparasitic  c=1.5f
xcwqp  qp  vss  cparasitic  c=1.5f
xcwqn  qn  vss  cparasitic  c=1.5f

.ends hq_detector

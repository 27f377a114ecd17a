* hasquad detector decision one cycle after a swing step
* ==============================================================================
* detector_step.sp   Detector residue one clock cycle after a search step
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Trip point
* ------------------------------------------------------------------------------
* The trip amplitude and offset of the detector bench, per side
.param target   = 0.65
.param trip     = {target*(1 + 0.45/28)}
.param offset_v = 0.0637
.csparam trip_v = {trip}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd   0    pwl(0 0  2n {vdd})
vss   vss   0    0
vddb  vddb  0    pwl(0 0  2n {vdd})
iref  vddb  iref pwl(0 0  2n 50u)
xbias  vddb  vss  iref  vddb  vbn  vbd  hq_bias

vtg   vtgs  0    pwl(0 0  2n {vdd + trip - offset_v})
rtg   vtgs  vtarget  1k

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------
* The engine applies a trial code just after a rising edge and the comparator
* decides on the next one. Each step below starts 0.3 ns after an edge and
* takes 1.7 ns, the tank's own settling after a code step, so the detector
* has 2 ns left. The two steps are the search's worst: the largest fall of
* a binary search landing 2.3 % under the trip, and a rise of the same size
* landing 2.3 % over it.
*   0 ns   0.58   start from the supply ramp
*  22 ns   0.90
*  30 ns   0.645  step down, under the trip
*  38 ns   0.45
*  46 ns   0.675  step up, over the trip
.param fosc = 24g
.param ramp = 1.7n
vamp  amp  0  pwl(0 0.58  22.25n 0.58  {22.25n+ramp} 0.90  30.25n 0.90  {30.25n+ramp} 0.645
+                 38.25n 0.645  {38.25n+ramp} 0.45  46.25n 0.45  {46.25n+ramp} 0.675)

* Sources at VDD with 100 ohm each, Q a quarter period behind I
bip   sip  0  v = v(vdd) + v(amp)*sin(2*pi*fosc*time)
bin   sin  0  v = v(vdd) - v(amp)*sin(2*pi*fosc*time)
bqp   sqp  0  v = v(vdd) - v(amp)*cos(2*pi*fosc*time)
bqn   sqn  0  v = v(vdd) + v(amp)*cos(2*pi*fosc*time)
rip   sip  ip  100
rin   sin  in  100
rqp   sqp  qp  100
rqn   sqn  qn  100

xdet  vdd  vss  ip  in  qp  qn  vtarget  vbd  det  ref  hq_detector

* ------------------------------------------------------------------------------
* Comparator as load
* ------------------------------------------------------------------------------
* Rising edges at 1.95 ns and falling edges at 3.95 ns, every 4 ns after
vclk  clks  0    pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)
xclk  clk   clks vdd  vss  sg13g2_buf_1
xcmp  vdd   vss  clk  det  ref  dec  hq_comparator
xdl   decb  dec  vdd  vss  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(det) v(ref) v(ip) v(in) v(dec) v(vdd)
.tran 1p 54n 0 1p

.control
run
let diff = v(det) - v(ref)
let swing = (v(ip) - v(in))/2

* diff as the comparator samples it, just before the first rising edge after
* each step and after a further cycle, and settled, before the next step
meas tran down_first   find diff  at=33.9n
meas tran down_second  find diff  at=37.9n
meas tran down_final   avg  diff  from=36n  to=38n
meas tran up_first     find diff  at=49.9n
meas tran up_second    find diff  at=53.9n
meas tran up_final     avg  diff  from=52n  to=54n
meas tran high_level   avg  diff  from=26n  to=30n
meas tran amp_high     max  swing from=29n  to=30n
meas tran amp_down     max  swing from=37n  to=38n
* dec as the engine samples it, at the falling edge after the decision
meas tran dec_down     find v(dec) at=35.9n
meas tran dec_up       find v(dec) at=51.9n

* The residue is referred to the swing through the detector's slope between
* the two upper levels, as a percentage of the trip amplitude.
let slope = (high_level - down_final)/(amp_high - amp_down)
let step_down_residue_pct = 100*(down_first - down_final)/slope/trip_v
let step_up_residue_pct   = 100*(up_first - up_final)/slope/trip_v
let down_size = abs(step_down_residue_pct)
let up_size   = abs(step_up_residue_pct)
let step_residue_pct = down_size*(down_size ge up_size) + up_size*(up_size gt down_size)
let down_final_mv = 1000*down_final
let up_final_mv   = 1000*up_final
let decision_down = dec_down/v(vdd)[length(v(vdd))-1]
let decision_up   = dec_up/v(vdd)[length(v(vdd))-1]

echo "slope_v_per_v = $&slope"
echo "down_final_mv = $&down_final_mv"
echo "up_final_mv = $&up_final_mv"
echo "step_down_residue_pct = $&step_down_residue_pct"
echo "step_up_residue_pct = $&step_up_residue_pct"
echo "step_residue_pct = $&step_residue_pct"
echo "decision_down = $&decision_down"
echo "decision_up = $&decision_up"
.endc

.end

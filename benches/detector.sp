* ==============================================================================
* detector.sp   Peak detector against replica over amplitude
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Trip point
* ------------------------------------------------------------------------------
* Trip amplitude is the 0.65 V target plus half an LSB step of swing at code
* 14, read at the tank nodes behind the 100 ohm sources. Near 11 mA the swing
* grows as about the 0.45 power of the tail current (core_osc, tt), so one
* LSB at code 14 moves it by 3.2 %. The offset is the follower's peak Vbe
* less the replica's DC Vbe, set once at tt and kept at every corner.
.param target   = 0.65
.param trip     = {target*(1 + 0.45/28)}
.param offset_v = 0.0637

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd   0    pwl(0 0  2n {vdd})
vss   vss   0    0

* hq_bias on its own supply source, so each block's current is read apart
vddb  vddb  0    pwl(0 0  2n {vdd})
iref  vddb  iref pwl(0 0  2n 50u)
xbias  vddb  vss  iref  vddb  vbn  vbd  hq_bias

* Offset and trip read back by the analysis
vofs  ofs   0    {offset_v}
vtrp  trp   0    {trip}

* vtarget from a source through 1 kohm
vtg   vtgs  0    pwl(0 0  2n {vdd + trip - offset_v})
rtg   vtgs  vtarget  1k

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------
* Amplitude per side
*   0 ns   0.58   start from the supply ramp
*  32 ns   trip
*  52 ns   0.72   step up
*  72 ns   0.58   step down
*  92 ns   0.65
.param fosc = 24g
.param tr   = 0.2n
vamp  amp  0  pwl(0 0.58  32n 0.58  {32n+tr} {trip}  52n {trip}  {52n+tr} 0.72
+                 72n 0.72  {72n+tr} 0.58  92n 0.58  {92n+tr} 0.65)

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
* Clocked at 250 MHz, so its kickback lands on det and ref. Levels are averaged
* over whole clock cycles.
vclk  clks  0    pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)
xclk  clk   clks vdd  vss  sg13g2_buf_1
vcmp  vdd   vddc 0
xcmp  vddc  vss  clk  det  ref  dec  hq_comparator
xdl   decb  dec  vdd  vss  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(det) v(ref) v(ip) v(in) v(vdd) v(ofs) v(trp) v(dec) i(vdd) i(vddb) i(vcmp)
.tran 1p 112n 0 1p

.control
run

let diff = v(det) - v(ref)
let swing = (v(ip) - v(in))/2

* Settled levels over the last clock cycle of each segment
meas tran dif_start avg diff   from=28n  to=32n
meas tran dif_trip  avg diff   from=48n  to=52n
meas tran det_trip  avg v(det) from=48n  to=52n
meas tran ref_trip  avg v(ref) from=48n  to=52n
meas tran dif_072   avg diff   from=68n  to=72n
meas tran det_072   avg v(det) from=68n  to=72n
meas tran dif_058   avg diff   from=88n  to=92n
meas tran det_058   avg v(det) from=88n  to=92n
meas tran dif_065   avg diff   from=108n to=112n
meas tran fin_072   find diff  at=69.85n
meas tran fin_058   find diff  at=89.85n
meas tran amp_trip  max swing  from=51n  to=52n
meas tran amp_072   max swing  from=71n  to=72n
meas tran amp_058   max swing  from=91n  to=92n
meas tran amp_065   max swing  from=111n to=112n
meas tran dec_072   find v(dec) at=71.8n
meas tran dec_058   find v(dec) at=91.8n
meas tran supply    avg i(vdd)  from=48n to=52n
meas tran supplyb   avg i(vddb) from=48n to=52n
meas tran icmp      avg i(vcmp) from=48n to=52n

* Settling, as the comparator sees it. diff is sampled just before each
* rising clock edge, once the kickback has died out. A step has settled from
* the clock edge after the last sample more than 1 mV from the final sample.
* The final value is a sample too, because the cycle average carries about
* 1 mV of kickback.
let phase  = time - 4n*floor(time/4n)
let sample = (phase gt 1.8n) * (phase lt 1.9n)
let out_start = sample * (abs(diff - fin_058) gt 1m) * (time gt 0)   * (time lt 32n)
let out_up    = sample * (abs(diff - fin_072) gt 1m) * (time gt 52n) * (time lt 72n)
let out_down  = sample * (abs(diff - fin_058) gt 1m) * (time gt 72n) * (time lt 92n)
let t_start = vecmax(time*out_start)
let t_up    = vecmax(time*out_up)
let t_down  = vecmax(time*out_down)

* Amplitude at which det equals ref, from the slope between 0.65 and 0.72
let slope = (dif_072 - dif_065)/(amp_072 - amp_065)
let amp_eq = amp_trip - dif_trip/slope
meas tran ofs_v avg v(ofs) from=48n to=52n
meas tran trip_v avg v(trp) from=48n to=52n
let trip_amp_v     = trip_v
let amp_error_pct  = 100*(amp_eq - trip_v)/trip_v
let det_minus_ref_058_mv  = 1000*dif_058
let det_minus_ref_065_mv  = 1000*dif_065
let det_minus_ref_072_mv  = 1000*dif_072
let det_minus_ref_trip_mv = 1000*dif_trip
let det_v     = det_trip
let ref_v     = ref_trip
let slope_v_per_v = slope
let settle_start_ns = 1e9*((t_start gt 0)*(t_start + 4n)       + (t_start le 0)*4n)
let settle_up_ns    = 1e9*((t_up    gt 0)*(t_up    + 4n - 52n) + (t_up    le 0)*4n)
let settle_down_ns  = 1e9*((t_down  gt 0)*(t_down  + 4n - 72n) + (t_down  le 0)*4n)
* Supply currents without the comparator and without the 50 uA of iref
let detector_ua     = -1e6*(supply + icmp)
let bias_ua         = -1e6*supplyb - 50
let det_low_v       = det_058
let det_high_v      = det_072

echo "trip_amp_v = $&trip_amp_v"
echo "offset_v = $&ofs_v"
echo "det_v = $&det_v"
echo "ref_v = $&ref_v"
echo "det_minus_ref_058_mv = $&det_minus_ref_058_mv"
echo "det_minus_ref_065_mv = $&det_minus_ref_065_mv"
echo "det_minus_ref_072_mv = $&det_minus_ref_072_mv"
echo "det_minus_ref_trip_mv = $&det_minus_ref_trip_mv"
echo "slope_v_per_v = $&slope_v_per_v"
echo "amp_trip_segment_v = $&amp_trip"
echo "amp_error_pct = $&amp_error_pct"
echo "settle_start_ns = $&settle_start_ns"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "detector_ua = $&detector_ua"
echo "bias_ua = $&bias_ua"
echo "det_low_v = $&det_low_v"
echo "det_high_v = $&det_high_v"

* Comparator decisions at 0.58 and 0.72, as fractions of VDD
let decision_058 = dec_058/v(vdd)[length(v(vdd))-1]
let decision_072 = dec_072/v(vdd)[length(v(vdd))-1]
echo "decision_058 = $&decision_058"
echo "decision_072 = $&decision_072"
.endc

.end

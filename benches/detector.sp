* ==============================================================================
* detector.sp   Peak detector against replica over amplitude
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Trip point
* ------------------------------------------------------------------------------
* Trip amplitude is the 0.45 V target plus half an LSB of swing at code 16,
* read at the tank nodes behind the 100 ohm sources. The offset is the
* follower's peak Vbe less the replica's DC Vbe, set once at tt and kept at
* every corner.
.param target   = 0.45
.param trip     = {target*(1 + 1/32)}
.param offset_v = 0.0544

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd   0    pwl(0 0  2n {vdd})
vss   vss   0    0

* hq_bias on its own supply source, so each block's current is read apart
vddb  vddb  0    pwl(0 0  2n {vdd})
iref  vddb  iref pwl(0 0  2n 50u)
xbias  vddb  vss  iref  vbn  vbd  hq_bias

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
*   0 ns   0.40   start from the supply ramp
*  32 ns   trip
*  52 ns   0.50   step up
*  72 ns   0.40   step down
*  92 ns   0.45
.param fosc = 24g
.param tr   = 0.2n
vamp  amp  0  pwl(0 0.40  32n 0.40  {32n+tr} {trip}  52n {trip}  {52n+tr} 0.50
+                 72n 0.50  {72n+tr} 0.40  92n 0.40  {92n+tr} 0.45)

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
meas tran dif_050   avg diff   from=68n  to=72n
meas tran det_050   avg v(det) from=68n  to=72n
meas tran dif_040   avg diff   from=88n  to=92n
meas tran det_040   avg v(det) from=88n  to=92n
meas tran dif_045   avg diff   from=108n to=112n
meas tran amp_trip  max swing  from=51n  to=52n
meas tran amp_050   max swing  from=71n  to=72n
meas tran amp_040   max swing  from=91n  to=92n
meas tran amp_045   max swing  from=111n to=112n
meas tran dec_050   find v(dec) at=71.8n
meas tran dec_040   find v(dec) at=91.8n
meas tran supply    avg i(vdd)  from=48n to=52n
meas tran supplyb   avg i(vddb) from=48n to=52n
meas tran icmp      avg i(vcmp) from=48n to=52n

* Settling, as the comparator sees it. diff is sampled just before each
* rising clock edge, once the kickback has died out. A step has settled from
* the clock edge after the last sample more than 1 mV from the final value.
let phase  = time - 4n*floor(time/4n)
let sample = (phase gt 1.8n) * (phase lt 1.9n)
let out_start = sample * (abs(diff - dif_040) gt 1m) * (time gt 0)   * (time lt 32n)
let out_up    = sample * (abs(diff - dif_050) gt 1m) * (time gt 52n) * (time lt 72n)
let out_down  = sample * (abs(diff - dif_040) gt 1m) * (time gt 72n) * (time lt 92n)
let t_start = vecmax(time*out_start)
let t_up    = vecmax(time*out_up)
let t_down  = vecmax(time*out_down)

* Amplitude at which det equals ref, from the slope between 0.45 and 0.50
let slope = (dif_050 - dif_045)/(amp_050 - amp_045)
let amp_eq = amp_trip - dif_trip/slope
meas tran ofs_v avg v(ofs) from=48n to=52n
meas tran trip_v avg v(trp) from=48n to=52n
let trip_amp_v     = trip_v
let amp_error_pct  = 100*(amp_eq - trip_v)/trip_v
let det_minus_ref_040_mv  = 1000*dif_040
let det_minus_ref_045_mv  = 1000*dif_045
let det_minus_ref_050_mv  = 1000*dif_050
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
let det_low_v       = det_040
let det_high_v      = det_050

echo "trip_amp_v = $&trip_amp_v"
echo "offset_v = $&ofs_v"
echo "det_v = $&det_v"
echo "ref_v = $&ref_v"
echo "det_minus_ref_040_mv = $&det_minus_ref_040_mv"
echo "det_minus_ref_045_mv = $&det_minus_ref_045_mv"
echo "det_minus_ref_050_mv = $&det_minus_ref_050_mv"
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

* Comparator decisions at 0.40 and 0.50, as fractions of VDD
let decision_040 = dec_040/v(vdd)[length(v(vdd))-1]
let decision_050 = dec_050/v(vdd)[length(v(vdd))-1]
echo "decision_040 = $&decision_040"
echo "decision_050 = $&decision_050"
.endc

.end

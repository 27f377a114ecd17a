* ==============================================================================
* tail_step.sp   Tail DAC code steps and vbn disturbance
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vdd   vdd   0    {vdd}
vss   vss   0    0
iref  vdd   iref dc 50u

* band high: band 1, the full scale, where the code steps are largest
xbias  vdd  vss  iref  vdd  vbn  vbd  hq_bias

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------
* Sequence, one code each 24 ns
*   0 ns   10000
*  24 ns   11000   trial bit set, measured
*  48 ns   11111   full scale
*  72 ns   10000   search restart
*  96 ns   01000   trial bit cleared and next set, measured
* 120 ns   00001
.param tr = 20p
.param vh = {vdd}
vs4  s4  0  pwl(0 {vh}  96n  {vh}  {96n+tr}  0)
vs3  s3  0  pwl(0 0     24n  0     {24n+tr}  {vh}  72n  {vh}  {72n+tr}  0     96n  0     {96n+tr}  {vh}  120n  {vh}  {120n+tr}  0)
vs2  s2  0  pwl(0 0     48n  0     {48n+tr}  {vh}  72n  {vh}  {72n+tr}  0)
vs1  s1  0  pwl(0 0     48n  0     {48n+tr}  {vh}  72n  {vh}  {72n+tr}  0)
vs0  s0  0  pwl(0 0     48n  0     {48n+tr}  {vh}  72n  {vh}  {72n+tr}  0     120n  0     {120n+tr}  {vh})

* Engine outputs as in the whole circuit, 20 ps bridge edges into one buf_1
* a bit that drives both tails
xb4  c4  s4  vdd  vss  sg13g2_buf_1
xb3  c3  s3  vdd  vss  sg13g2_buf_1
xb2  c2  s2  vdd  vss  sg13g2_buf_1
xb1  c1  s1  vdd  vss  sg13g2_buf_1
xb0  c0  s0  vdd  vss  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Tails with their npn pairs
* ------------------------------------------------------------------------------
* Each tail sinks the joined emitters of an Nx = 6 pair with its bases and
* collectors at vdd, so the node sits at VDD less Vbe at half the tail current
* each (0.27 V at tt, 0.12 V at ss_cold at full scale), the DC level of the
* oscillator's emitters without swing. The I tail is measured, the Q tail
* loads vbn.
xtail  vdd  vss  ti  tq  vbn  c4 c3 c2 c1 c0  hq_tail

vmi   te   ti   0
xqi1  vdd  vdd  te  vss  npn13G2  Nx=6
xqi2  vdd  vdd  te  vss  npn13G2  Nx=6
xqq1  vdd  vdd  tq  vss  npn13G2  Nx=6
xqq2  vdd  vdd  tq  vss  npn13G2  Nx=6

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(vbn) v(ti) i(vmi)
.tran 10p 144n

.control
run

let itail = i(vmi)

* Settled currents, last 3.5 ns of each code
meas tran ia_16   avg itail from=20n  to=23.5n
meas tran ia_24   avg itail from=44n  to=47.5n
meas tran ia_31   avg itail from=68n  to=71.5n
meas tran ia_16b  avg itail from=92n  to=95.5n
meas tran ia_8    avg itail from=116n to=119.5n
meas tran ia_1    avg itail from=140n to=143.5n

* One clock cycle after each step
meas tran ia_24_4ns  find itail at=28n
meas tran ia_16_4ns  find itail at=76n
meas tran ia_8_4ns   find itail at=100n

meas tran vbn_settled avg v(vbn) from=20n to=23.5n
meas tran vbn_low     min v(vbn) from=24n to=28n
meas tran vbn_low_b   min v(vbn) from=96n to=100n
meas tran vtail       avg v(ti)  from=68n to=71.5n

let step_error_pct    = 100*(ia_24_4ns - ia_24)/ia_24
let restart_error_pct = 100*(ia_16_4ns - ia_16b)/ia_16b
let clear_error_pct   = 100*(ia_8_4ns - ia_8)/ia_8
let vbn_dip_pct       = 100*(vbn_settled - vbn_low)/vbn_settled
let clear_dip_pct     = 100*(vbn_settled - vbn_low_b)/vbn_settled
let full_scale_ma     = 1000*ia_31
let lsb_ma            = full_scale_ma/31
let code16_ma         = 1000*ia_16
let code24_ma         = 1000*ia_24
let code8_ma          = 1000*ia_8
let code1_ma          = 1000*ia_1
let vbn_v             = vbn_settled
let tail_node_v       = vtail

echo "step_error_pct = $&step_error_pct"
echo "restart_error_pct = $&restart_error_pct"
echo "clear_error_pct = $&clear_error_pct"
echo "vbn_dip_pct = $&vbn_dip_pct"
echo "clear_dip_pct = $&clear_dip_pct"
echo "full_scale_ma = $&full_scale_ma"
echo "lsb_ma = $&lsb_ma"
echo "code16_ma = $&code16_ma"
echo "code24_ma = $&code24_ma"
echo "code8_ma = $&code8_ma"
echo "code1_ma = $&code1_ma"
echo "vbn_v = $&vbn_v"
echo "tail_node_v = $&tail_node_v"
.endc

.end

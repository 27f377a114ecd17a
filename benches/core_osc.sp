* ==============================================================================
* core_osc.sp   Quadrature core oscillator testbench
* ==============================================================================

.param band  = 0
.param bank  = 7
.param vtune = 0.15
.param itail = 12m
.param kick  = 1
.param tstop = 10n
.param twin  = 2n

.csparam tstop = {tstop}
.csparam twin  = {twin}

.include sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
.param b2 = 'floor(bank/4)'
.param b1 = 'floor(bank/2) - 2*floor(bank/4)'
.param b0 = 'bank - 2*floor(bank/2)'

Vdd     vdd     0       {vdd}
Vss     vss     0       0
Vtune   vtune_s 0       {vtune}
Rtune   vtune_s vtune   1k
Vband   band_s  0       {vdd*band}
Vbk2    bank2_s 0       {vdd*b2}
Vbk1    bank1_s 0       {vdd*b1}
Vbk0    bank0_s 0       {vdd*b0}
Xband   band    band_s  vdd  vss  sg13g2_buf_4
Xbk2    bank2   bank2_s vdd  vss  sg13g2_buf_4
Xbk1    bank1   bank1_s vdd  vss  sg13g2_buf_4
Xbk0    bank0   bank0_s vdd  vss  sg13g2_buf_4

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xcore   vdd vss tail_i tail_q vtune band bank2 bank1 bank0
+       ip in icp icn isp isn qp qn qcp qcn qsp qsn s1 s2 s3 s4 cmb out trap shunt
+       hq_core
XLi     ip in icp icn isp isn vdd  hq_inductor
XLq     qp qn qcp qcn qsp qsn vdd  hq_inductor
XLs1    s1 cmb  hq_source_inductor
XLs2    s2 cmb  hq_source_inductor
XLs3    s3 cmb  hq_source_inductor
XLs4    s4 cmb  hq_source_inductor
XLo     trap out shunt  hq_output_inductor
Rload   out vss  50

* Detector followers on the I ends and their dummy on the Q ends
XDip    ip  vss  cparasitic  c=5f
XDin    in  vss  cparasitic  c=5f
XDqp    qp  vss  cparasitic  c=5f
XDqn    qn  vss  cparasitic  c=5f

* ------------------------------------------------------------------------------
* Bench tail and start-up kick
* ------------------------------------------------------------------------------
* Ideal current sinks stand in for the hq_tail DACs in this block bench only.
* 12 mA gives about 1.3 V differential peak at tt in band 0, bank 7.
Iti     tail_i  vss  {itail}
Itq     tail_q  vss  {itail}

* A 10 ps differential pulse into each tank, Q a quarter period after I for
* kick = 1 (I leading) or before it for kick = -1.
Iki     in  ip  pulse(0 2m 100p 5p 5p 10p 1)
Ikq     qn  qp  pulse(0 2m {100p + kick*10p} 5p 5p 10p 1)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
save v(xcore.bip) v(xcore.bin) v(ip) v(in) v(qp) v(qn) v(icp) v(icn) v(qcp) v(qcn) v(tail_i) v(tail_q) v(out) v(cmb) i(vdd)
tran 0.25p $&tstop 0 0.5p
linearize
let t0 = $&tstop - $&twin

let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
meas tran ta when vi=0 rise=1 td=$&t0
meas tran tb when vi=0 rise=21 td=$&t0
let f = 20/(tb - ta)
let f_ghz = f/1e9

meas tran vi_max max vi from=$&t0 to=$&tstop
meas tran vi_min min vi from=$&t0 to=$&tstop
let swing_v = (vi_max - vi_min)/2

let vce1v = v(icp) - v(tail_i)
let vce2v = v(icn) - v(tail_i)
let vce3v = v(qcp) - v(tail_q)
let vce4v = v(qcn) - v(tail_q)
meas tran vce1 max vce1v from=$&t0 to=$&tstop
meas tran vce2 max vce2v from=$&t0 to=$&tstop
meas tran vce3 max vce3v from=$&t0 to=$&tstop
meas tran vce4 max vce4v from=$&t0 to=$&tstop
let vce_max_v = max(max(vce1, vce2), max(vce3, vce4))
let vbc1v = v(xcore.bip) - v(icp)
let vbc2v = v(xcore.bin) - v(icn)
meas tran vbc1 max vbc1v from=$&t0 to=$&tstop
meas tran vbc2 max vbc2v from=$&t0 to=$&tstop
let vbc_max_v = max(vbc1, vbc2)
meas tran emi_min min v(tail_i) from=$&t0 to=$&tstop
meas tran emq_min min v(tail_q) from=$&t0 to=$&tstop
let emitter_min_v = min(emi_min, emq_min)
meas tran cmb_v avg v(cmb) from=$&t0 to=$&tstop
meas tran idd avg i(vdd) from=$&t0 to=$&tstop

* Fourier sums over 20 whole periods of the measured fundamental
let m  = (time ge ta) * (time lt tb)
let n  = mean(m)
let w  = 2*pi*f
let ci = mean(vi*cos(w*time)*m)/n
let si = mean(vi*sin(w*time)*m)/n
let cq = mean(vq*cos(w*time)*m)/n
let sq = mean(vq*sin(w*time)*m)/n
let re = ci*cq + si*sq
let im = ci*sq - si*cq
let iq_error_deg = -atan(re/im)*180/pi
if im lt 0
  let iq_error_deg = iq_error_deg + 180
end
if iq_error_deg gt 180
  let iq_error_deg = iq_error_deg - 360
end
let c4 = 2*mean(v(out)*cos(4*w*time)*m)/n
let s4 = 2*mean(v(out)*sin(4*w*time)*m)/n
let p4_dbm = 10*log10((c4*c4 + s4*s4)/(2*50)/1e-3)
let c2 = 2*mean(v(out)*cos(2*w*time)*m)/n
let s2 = 2*mean(v(out)*sin(2*w*time)*m)/n
let p2_dbm = 10*log10((c2*c2 + s2*s2)/(2*50)/1e-3 + 1e-30)
let supply_ma = -idd*1e3

print f_ghz swing_v p4_dbm p2_dbm iq_error_deg vce_max_v vbc_max_v emitter_min_v cmb_v supply_ma
.endc

.end

* ==============================================================================
* coupling_cell.sp   Coupling network fourth-harmonic and injection sweep
* ==============================================================================

.param wc    = 32
.param vcm   = 0.6
.param acpl  = 1
.param amp   = 0.65
.param rs    = 130
.param fosc  = 24g
.param tstop = 4n
.param twin  = 1n

* Finger count and junction geometry follow the width (4 um fingers)
.param ngc = 'max(2, 2*floor(wc/8 + 0.5))'
.param wf  = 'wc/ngc'
.param asc = 'wf*(0.68 + (ngc - 2)/2*0.38)*1e-12'
.param adc = 'wf*0.19*ngc*1e-12'
.param psc = '2*(wf*(2 + (ngc - 2)/2) + 0.68 + (ngc - 2)/2*0.38)*1e-6'
.param pdc = '(wf + 0.38)*ngc*1e-6'

.csparam tstop = {tstop}
.csparam twin  = {twin}
.csparam fosc  = {fosc}
.csparam amp   = {amp}
.csparam rs    = {rs}

* ------------------------------------------------------------------------------
* Quadrature tank stand-ins
* ------------------------------------------------------------------------------
* Each end is a parallel tank tuned to fosc, driven by a current that sets
* amp across the tank's parallel resistance. It holds the fundamental behind rs
* and shorts the harmonics, as the oscillator tank does. The phases run I+,
* Q+, I-, Q- with I leading by 90 degrees.
.param ctank = 250f
.param ltank = '1/(39.4784176*fosc*fosc*ctank)'
Vdd     vdd  0  {vdd}
Iip     vdd  ip    sin(0 {amp/rs} {fosc} 0 0 90)
Iqp     vdd  qp    sin(0 {amp/rs} {fosc} 0 0 0)
Iin     vdd  in    sin(0 {amp/rs} {fosc} 0 0 270)
Iqn     vdd  qn    sin(0 {amp/rs} {fosc} 0 0 180)
Rip     ip   vdd  {rs}
Rqp     qp   vdd  {rs}
Rin     in   vdd  {rs}
Rqn     qn   vdd  {rs}
Lip     ip   vdd  {ltank}
Lqp     qp   vdd  {ltank}
Lin     in   vdd  {ltank}
Lqn     qn   vdd  {ltank}
Cip     ip   vdd  {ctank}
Cqp     qp   vdd  {ctank}
Cin     in   vdd  {ctank}
Cqn     qn   vdd  {ctank}

* ------------------------------------------------------------------------------
* Coupling devices
* ------------------------------------------------------------------------------
* acpl = 1 couples each drain through 1 pF and holds cmb from vcm through
* 2 kohm. acpl = 0 ties the drains to the ends and leaves cmb self-biased.
Vm1     ip   a1  0
Vm2     qp   a2  0
Vm3     in   a3  0
Vm4     qn   a4  0
XCa1    a1   d1  cap_cmim  w=25.8u  l=25.8u
XCa2    a2   d2  cap_cmim  w=25.8u  l=25.8u
XCa3    a3   d3  cap_cmim  w=25.8u  l=25.8u
XCa4    a4   d4  cap_cmim  w=25.8u  l=25.8u
Rsh1    a1   d1  {1m + acpl*1e12}
Rsh2    a2   d2  {1m + acpl*1e12}
Rsh3    a3   d3  {1m + acpl*1e12}
Rsh4    a4   d4  {1m + acpl*1e12}

XK1     d1   qp   s1   0  sg13_lv_nmos  w={wc*1u}  l=0.13u  ng={ngc}  as={asc}  ad={adc}  ps={psc}  pd={pdc}
XK2     d2   in   s2   0  sg13_lv_nmos  w={wc*1u}  l=0.13u  ng={ngc}  as={asc}  ad={adc}  ps={psc}  pd={pdc}
XK3     d3   qn   s3   0  sg13_lv_nmos  w={wc*1u}  l=0.13u  ng={ngc}  as={asc}  ad={adc}  ps={psc}  pd={pdc}
XK4     d4   ip   s4   0  sg13_lv_nmos  w={wc*1u}  l=0.13u  ng={ngc}  as={asc}  ad={adc}  ps={psc}  pd={pdc}
XWs1    s1   0    cparasitic  c=4f
XWs2    s2   0    cparasitic  c=4f
XWs3    s3   0    cparasitic  c=4f
XWs4    s4   0    cparasitic  c=4f

* ------------------------------------------------------------------------------
* Combining node and load
* ------------------------------------------------------------------------------
XLs1    s1   cmb  hq_source_inductor
XLs2    s2   cmb  hq_source_inductor
XLs3    s3   cmb  hq_source_inductor
XLs4    s4   cmb  hq_source_inductor
XWcmb   cmb  0    cparasitic  c=10f
Vcm     vcm  0    {vcm}
Rcm     vcm  cmb  {2k + (1 - acpl)*1e12}
XCout   cmb  out  cap_cmim  w=14u  l=14u
Rload   out  0    50

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
.control
save v(out) v(cmb) i(vm1) v(ip) v(in)
let w      = 2*pi*fosc
let target = amp
let ia     = target/rs
set wlist = ( 16 24 32 48 )
set vlist = ( 0 0.55 0.65 0.75 0.85 0.95 1.05 )
set alist = ( 0.45 0.55 0.65 )

* vcm = 0 selects the self-biased node with the drains on the ends. Every
* point runs twice, the second time with the drive rescaled so that the ends
* swing exactly at target, as the calibrated tail holds them in the core.
echo "sweep  wc_um  vcm_v  amp_v  p4_dbm  ratio  quad  vcmb_v  ipos_ma  ineg_ma  vend_v"
foreach wc $wlist
  foreach vc $vlist
    let acpl  = $vc gt 0
    alterparam acpl = $&acpl
    alterparam wc = $wc
    alterparam vcm = $vc
    let drive = 1.3*target
    let pass = 0
    while pass lt 2
      alterparam amp = $&drive
      reset
      tran 0.25p $&tstop 0 0.5p
      linearize
      let t0 = $&tstop - $&twin
      let m  = time ge t0
      let n  = mean(m)
      let vd = v(ip) - v(in)
      let cv = mean(vd*cos(w*time)*m)/n
      let sv = mean(vd*sin(w*time)*m)/n
      let vend  = sqrt(cv*cv + sv*sv)
      let drive = drive*target/vend
      let pass  = pass + 1
      if pass lt 2
        destroy all
      end
    end
    let c4    = 2*mean(v(out)*cos(4*w*time)*m)/n
    let s4    = 2*mean(v(out)*sin(4*w*time)*m)/n
    let p4    = 10*log10((c4*c4 + s4*s4)/(2*50)/1e-3)
    let ci    = 2*mean(i(vm1)*cos(w*time)*m)/n
    let si    = 2*mean(i(vm1)*sin(w*time)*m)/n
    let ratio = sqrt(ci*ci + si*si)/ia
    let quad  = abs(ci*sv - si*cv)/vend/ia
    let vcmb  = mean(v(cmb)*m)/n
    let ipos  = vecmax(i(vm1)*m)*1e3
    let ineg  = vecmin(i(vm1)*m)*1e3
    echo "sweep  $wc  $vc  $&target  $&p4  $&ratio  $&quad  $&vcmb  $&ipos  $&ineg  $&vend"
    destroy all
  end
end

* Self-biased node at the chosen width, end swing stepped
alterparam acpl = 0
alterparam wc = 32
foreach av $alist
  let target = $av
  let ia     = target/rs
  let drive  = 1.3*target
  let pass = 0
  while pass lt 2
    alterparam amp = $&drive
    reset
    tran 0.25p $&tstop 0 0.5p
    linearize
    let t0 = $&tstop - $&twin
    let m  = time ge t0
    let n  = mean(m)
    let vd = v(ip) - v(in)
    let cv = mean(vd*cos(w*time)*m)/n
    let sv = mean(vd*sin(w*time)*m)/n
    let vend  = sqrt(cv*cv + sv*sv)
    let drive = drive*target/vend
    let pass  = pass + 1
    if pass lt 2
      destroy all
    end
  end
  let c4    = 2*mean(v(out)*cos(4*w*time)*m)/n
  let s4    = 2*mean(v(out)*sin(4*w*time)*m)/n
  let p4    = 10*log10((c4*c4 + s4*s4)/(2*50)/1e-3)
  let ci    = 2*mean(i(vm1)*cos(w*time)*m)/n
  let si    = 2*mean(i(vm1)*sin(w*time)*m)/n
  let ratio = sqrt(ci*ci + si*si)/ia
  let quad  = abs(ci*sv - si*cv)/vend/ia
  let vcmb  = mean(v(cmb)*m)/n
  let ipos  = vecmax(i(vm1)*m)*1e3
  let ineg  = vecmin(i(vm1)*m)*1e3
  echo "sweep  32  0  $&target  $&p4  $&ratio  $&quad  $&vcmb  $&ipos  $&ineg  $&vend"
  if target eq 0.65
    set sel_p4   = "$&p4"
    set sel_quad = "$&quad"
    set sel_cmb  = "$&vcmb"
    set sel_ipos = "$&ipos"
    set sel_ineg = "$&ineg"
  end
  destroy all
end

* Chosen point: self-biased, 32 um, 0.65 V at the ends
echo "p4_dbm = $sel_p4"
echo "injection_ratio = $sel_quad"
echo "cmb_v = $sel_cmb"
echo "ipos_ma = $sel_ipos"
echo "ineg_ma = $sel_ineg"
.endc

.end

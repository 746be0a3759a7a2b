pwmcomp: crossing delay over four ramp slopes, chop edge delay, A/B pulse width and supply current
* ==========================================================================
* pwmcomp.sp   comparator delay, skew, chop edge, A/B width, current
* ==========================================================================

.param period = 66.4n
.param vtop   = 1.6
.param vval   = 0.6
.param vcdc   = 1.0
.param vcendc = 1.1
.param vchigh = 1.2
.param tstart = 20n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vcmp  avdd_cmp 0 pwl(0 0 2n {vdd})
vaux  avdd     0 pwl(0 0 2n {vdd})
vdig  vdig     0 pwl(0 0 2n {vdig})
ibias ibp 0 10u

* ----------------------------------------------------------------------------
* Ramp on its 2.4 pF capacitor, vc and vcen through their source resistance
* ----------------------------------------------------------------------------
vramp ramp_src 0 pulse({vtop} {vval} {tstart} {period/2} {period/2} 1p {period})
rramp ramp_src ramp 200
cramp ramp 0 2.4p
vvc   vc_src 0 {vcdc}
rvc   vc_src vc 2k
cvc   vc 0 5p
vvcen vcen_src 0 {vcendc}
vmcen vcen_src vcen_dc 0
rvcen vcen_dc vcen 20k
cvcen vcen 0 2p
.ic v(vcen)={vcendc} v(vc)={vcdc} v(ramp)={vtop} v(xholda.vcen)={vcendc} v(xholda.vc)={vcdc} v(xholda.ramp)={vtop}
+ v(xholdb.vcen)={vcendc} v(xholdb.vc)={vcdc} v(xholdb.ramp)={vtop}
+ v(xhigh.vcen)={vcendc} v(xhigh.vc)={vchigh} v(xhigh.ramp)={vtop}

.csparam tha_dc = {vcdc}
.csparam thb_dc = {2 * vcendc - vcdc}

* ----------------------------------------------------------------------------
* Chop through a kit buffer and the level shifter, edges at the ramp top
* ----------------------------------------------------------------------------
vchop chop_src 0 pulse(0 {vdig} {tstart + 2*period - 0.8n} 100p 100p {2*period} {4*period})
xcbuf chop_lv chop_src vdig 0 sg13g2_buf_1
xls   avdd vdig 0 chop_lv chop lvlshift

* ----------------------------------------------------------------------------
* Comparator, loaded by the driver input (its inverter and NAND gate)
* ----------------------------------------------------------------------------
xdut  avdd_cmp 0 ibp chop vc ramp vcen pwm pwmcomp
xlip  pwmb pwm avdd avdd sg13_hv_pmos w=1u l=0.45u
xlin  pwmb pwm 0 0 sg13_hv_nmos w=0.5u l=0.45u
xlnp  hon pwm avdd avdd sg13_hv_pmos w=1.5u l=0.45u
xlnn  hon pwm 0 0 sg13_hv_nmos w=3u l=0.45u
cwire pwm 0 20f

* ----------------------------------------------------------------------------
* Two more comparators with chop held low and held high, each on its own
* copies of the inputs, for the A/B pulse width
* ----------------------------------------------------------------------------
.subckt held avdd chop ramp_src vc_src vcen_src pwm
ibias  ibp 0 10u
rramp  ramp_src ramp 200
cramp  ramp 0 2.4p
rvc    vc_src vc 2k
cvc    vc 0 5p
rvcen  vcen_src vcen 20k
cvcen  vcen 0 2p
xcmp   avdd 0 ibp chop vc ramp vcen pwm pwmcomp
xlip   pwmb pwm avdd avdd sg13_hv_pmos w=1u l=0.45u
xlin   pwmb pwm 0 0 sg13_hv_nmos w=0.5u l=0.45u
xlnp   hon pwm avdd avdd sg13_hv_pmos w=1.5u l=0.45u
xlnn   hon pwm 0 0 sg13_hv_nmos w=3u l=0.45u
cwire  pwm 0 20f
.ends
xholda avdd 0    ramp_src vc_src vcen_src pwma held
xholdb avdd avdd ramp_src vc_src vcen_src pwmh held

* ----------------------------------------------------------------------------
* A second chopped comparator at a duty of 0.6, for the duty dependence of
* the chop edges
* ----------------------------------------------------------------------------
.subckt chopped avdd vdig chop_src ramp_src vc_src vcen_src chop pwm
xcbuf  chop_lv chop_src vdig 0 sg13g2_buf_1
xls    avdd vdig 0 chop_lv chop lvlshift
ibias  ibp 0 10u
rramp  ramp_src ramp 200
cramp  ramp 0 2.4p
rvc    vc_src vc 2k
cvc    vc 0 5p
rvcen  vcen_src vcen 20k
cvcen  vcen 0 2p
xcmp   avdd 0 ibp chop vc ramp vcen pwm pwmcomp
xlip   pwmb pwm avdd avdd sg13_hv_pmos w=1u l=0.45u
xlin   pwmb pwm 0 0 sg13_hv_nmos w=0.5u l=0.45u
xlnp   hon pwm avdd avdd sg13_hv_pmos w=1.5u l=0.45u
xlnn   hon pwm 0 0 sg13_hv_nmos w=3u l=0.45u
cwire  pwm 0 20f
.ends
vvch  vch_src 0 {vchigh}
xhigh avdd vdig chop_src ramp_src vch_src vcen_src chopc pwmc chopped

.options method=gear reltol=1e-4
.control
set periods = ( 70.3n 66.4n 62.5n 58.6n )
let dra = vector(4)
let dfa = vector(4)
let drb = vector(4)
let dfb = vector(4)
let chop_up = 0
let chop_dn = 0
let chop_duty = 0
let icomp = 0
let qpump = 0
let abw = 0
let k = 0
let vmid = 0
save ramp vc vcen pwm chop pwma pwmh pwmc chopc xholda.ramp xholdb.ramp i(vcmp) i(vmcen)
foreach per $periods
  alterparam period = $per
  reset
  let t = $per
  tran 0.1n 380n uic
  let vmid = maximum(v(chop)) / 2
  let tha = v(vc)
  let thb = 2 * v(vcen) - v(vc)

  * pulse A, cycle 1: ramp falls through vc, pwm rises, ramp rises, pwm falls
  let t1 = 20n + t
  let t1h = t1 + t / 2
  meas tran xa1 when ramp=tha fall=1 td=t1
  meas tran pa1 when pwm=vmid rise=1 td=t1
  meas tran xa2 when ramp=tha rise=1 td=t1h
  meas tran pa2 when pwm=vmid fall=1 td=t1h

  * pulse B, cycle 3: ramp falls through 2 vcen - vc, pwm falls, then rises
  let t3 = 20n + 3 * t
  let t3h = t3 + t / 2
  meas tran xb1 when ramp=thb fall=1 td=t3
  meas tran pb1 when pwm=vmid fall=1 td=t3
  meas tran xb2 when ramp=thb rise=1 td=t3h
  meas tran pb2 when pwm=vmid rise=1 td=t3h

  let dra[k] = pa1 - xa1
  let dfa[k] = pa2 - xa2
  let dfb[k] = pb1 - xb1
  let drb[k] = pb2 - xb2

  * chop edges at the ramp top: A to B turns pwm on, B to A turns it off
  if k = 1
    let t2 = 20n + 2 * t - 2n
    let t4 = 20n + 4 * t - 2n
    meas tran c1 when chop=vmid rise=1 td=t2
    meas tran q1 when pwm=vmid rise=1 td=t2
    meas tran c2 when chop=vmid fall=1 td=t4
    meas tran q2 when pwm=vmid fall=1 td=t4
    let chop_up = q1 - c1
    let chop_dn = q2 - c2

    * the same edges at a duty of 0.6: B-to-A minus A-to-B, less that at 0.4
    meas tran c3 when chopc=vmid rise=1 td=t2
    meas tran q3 when pwmc=vmid rise=1 td=t2
    meas tran c4 when chopc=vmid fall=1 td=t4
    meas tran q4 when pwmc=vmid fall=1 td=t4
    let chop_duty = (q4 - c4) - (q3 - c3) - (chop_dn - chop_up)
    meas tran iavg avg i(vcmp) from=t1 to=t3
    let icomp = -iavg
    meas tran qa integ i(vmcen) from=t2 to=t4
    let qpump = qa / 2

    * A and B pulse widths of the held comparators in cycle 4, where the
    * start-up has settled, each less its ideal width from the ramp crossings
    let t5 = 20n + 4 * t
    let t5h = t5 + t / 2
    meas tran ya1 when xholda.ramp=tha_dc fall=1 td=t5
    meas tran ya2 when xholda.ramp=tha_dc rise=1 td=t5h
    meas tran ha1 when pwma=vmid rise=1 td=t5
    meas tran ha2 when pwma=vmid fall=1 td=t5h
    meas tran yb1 when xholdb.ramp=thb_dc rise=1 td=t5h
    meas tran yb2 when xholdb.ramp=thb_dc fall=1 td=yb1
    meas tran hb1 when pwmh=vmid rise=1 td=t5h
    meas tran hb2 when pwmh=vmid fall=1 td=hb1
    let abw = (hb2 - hb1) - (yb2 - yb1) - ((ha2 - ha1) - (ya2 - ya1))
  end
  let k = k + 1
end

let dfra = dfa - dra
let dfrb = dfb - drb
let delay_ns = max(max(dra[1], dfa[1]), max(drb[1], dfb[1])) * 1e9
let skew_a = maximum(dfra) - minimum(dfra)
let skew_b = maximum(dfrb) - minimum(dfrb)
let delay_skew_ps = max(skew_a, skew_b) * 1e12
let chop_edge_delay_ns = max(chop_up, chop_dn) * 1e9
let chop_edge_diff_ns = chop_edge_delay_ns - delay_ns
let chop_up_ns = chop_up * 1e9
let chop_dn_ns = chop_dn * 1e9
let chop_duty_ps = chop_duty * 1e12
let ab_rise_ps = (drb[1] - dra[1]) * 1e12
let ab_fall_ps = (dfb[1] - dfa[1]) * 1e12
let icomp_ua = icomp * 1e6
let vcen_charge_fc = -qpump * 1e15
let ab_width_ps = abw * 1e12
print dra dfa drb dfb
print delay_ns delay_skew_ps chop_edge_delay_ns chop_edge_diff_ns chop_up_ns chop_dn_ns chop_duty_ps ab_rise_ps ab_fall_ps ab_width_ps icomp_ua vcen_charge_fc
.endc
.end

pwmcomp_diff: swap charge, delays, skew, chop edges, A-B width and current
* ==========================================================================
* pwmcomp_diff.sp   comparator for the differential ramp, four slopes
* ==========================================================================

.param tclk   = 3.90625n
.param nper   = 17
.param period = {nper * tclk}
.param vpp    = {vdd / 3.3}
.param vcm    = {vdd / 2}
.param cramp  = 1.5p
.param cload  = 62f
.param iramp  = {(cramp + cload) * vpp / (period / 2)}
.param thres  = {-0.05 * vpp}
.param tedge  = 0.1n

* ----------------------------------------------------------------------------
* Supplies, bias and the shared references
* ----------------------------------------------------------------------------
vdut  avdd_dut 0 pwl(0 0 1n {vdd})
vaux  avdd     0 pwl(0 0 1n {vdd})
vload avdd_ld  0 pwl(0 0 1n {vdd})

vvc   vc_src   0 {vcm + thres}
vref  vref_src 0 {vcm}
vcms  vcm_src  0 {vcm}

* ----------------------------------------------------------------------------
* Chop and pre at the ramp tops: cycles A A B B A B A A
* ----------------------------------------------------------------------------
* The ramp rests at r = 0 for tset while the comparator settles, then its
* first descent lasts a quarter cycle, so it is centred whatever the
* capacitor corner. Cycle k starts at toff + k period.
.param tset = 40n
.param toff = {tset + 0.75 * period}
.param t2   = {toff + 2 * period}
.param t4   = {toff + 4 * period}
.param t5   = {toff + 5 * period}
.param t6   = {toff + 6 * period}
vchop chop_src 0 pwl(0 0 {t2} 0 {t2+tedge} {vdd} {t4} {vdd} {t4+tedge} 0
+ {t5} 0 {t5+tedge} {vdd} {t6} {vdd} {t6+tedge} 0)
vpre  pre_src  0 pwl(0 0
+ {t2-tclk} 0 {t2-tclk+tedge} {vdd} {t2} {vdd} {t2+tedge} 0
+ {t4-tclk} 0 {t4-tclk+tedge} {vdd} {t4} {vdd} {t4+tedge} 0
+ {t5-tclk} 0 {t5-tclk+tedge} {vdd} {t5} {vdd} {t5+tedge} 0
+ {t6-tclk} 0 {t6-tclk+tedge} {vdd} {t6} {vdd} {t6+tedge} 0)

* ----------------------------------------------------------------------------
* One comparator on its own ramp, with the driver input as its load
* ----------------------------------------------------------------------------
* The ramp is a floating pair of cap_cmim in anti-parallel, charged by a
* bench current that reverses at each turn, so charge from the comparator
* stays on it as a step of r. 100 fF on each node stands for the DAC drains
* and the bridge, and 2 Mohm to vcm sets the common mode. The differential
* bleed of 2 Mohm (6 us) is too slow to hide a step.
.subckt stage avdd avdd_ld chop_src pre_src vc_src vref_src vcm_src ramp_p ramp_n pwm
ibias  ibp 0 10u
xca    ramp_p ramp_n cap_cmim w=22.36u l=22.36u m=1
xcb    ramp_n ramp_p cap_cmim w=22.36u l=22.36u m=1
istep  ramp_p ramp_n dc 0 pulse(0 {iramp} {tset} {tedge} {tedge} 1 2)
iturn  ramp_p ramp_n dc 0 pulse(0 {-2*iramp} {tset+period/4} {tedge} {tedge} {period/2-tedge} {period})
cnodep ramp_p 0 100f
cnoden ramp_n 0 100f
rcmp   ramp_p vcm_src 2meg
rcmn   ramp_n vcm_src 2meg
rvc    vc_src vc 1k
rvref  vref_src vrefc 10k
cvref  vrefc 0 2p
rchop  chop_src chop 500
rpre   pre_src pre 500
xcmp   avdd 0 ibp chop pre vc vrefc ramp_p ramp_n pwm pwmcomp_diff
xlip   pwmb pwm avdd_ld avdd_ld sg13_hv_pmos w=1u l=0.45u
xlin   pwmb pwm 0 0 sg13_hv_nmos w=0.5u l=0.45u
xlnp1  hon pwm avdd_ld avdd_ld sg13_hv_pmos w=1.5u l=0.45u
xlnp2  hon avdd_ld avdd_ld avdd_ld sg13_hv_pmos w=1.5u l=0.45u
xlnn1  hon pwm nand_mid 0 sg13_hv_nmos w=3u l=0.45u
xlnn2  nand_mid avdd_ld 0 0 sg13_hv_nmos w=3u l=0.45u
cwire  pwm 0 30f
.ends

* Test sequence, the same with pre held low (a plain swap), and chop held low
xdut   avdd_dut avdd_ld chop_src pre_src vc_src vref_src vcm_src rpd rnd pwmd stage
xplain avdd     avdd_ld chop_src 0       vc_src vref_src vcm_src rpp rnp pwmp stage
xref   avdd     avdd_ld 0        0       vc_src vref_src vcm_src rpr rnr pwmr stage

* The run starts from rest with uic, because the operating point did not
* converge at -40 C. The ramp nodes and the reference start at their
* common mode.
.ic v(rpd)={vcm} v(rnd)={vcm} v(rpp)={vcm} v(rnp)={vcm} v(rpr)={vcm} v(rnr)={vcm}
+ v(xdut.vrefc)={vcm} v(xplain.vrefc)={vcm} v(xref.vrefc)={vcm}

.csparam cnom = {(cramp + cload) * vpp}

.options method=gear reltol=1e-4
.control
set periods = ( 15 16 17 18 )
let dra = vector(4)
let dfa = vector(4)
let drb = vector(4)
let dfb = vector(4)
let abw = vector(4)
let abc = vector(4)
let ampl = vector(4)
let slope = vector(4)
let icur = vector(4)
let qswap = vector(16)
let qplain = vector(16)
let chopd = vector(16)
let k = 0
let j = 0
save rpd rnd rpp rnp rpr rnr pwmd pwmr vc_src vref_src i(vdut)
foreach n $periods
  alterparam nper = $n
  reset
  let t = $n * 3.90625e-9
  let t0 = 40e-9 + 0.75 * t
  let tstop = t0 + 8 * t
  tran 0.05n $&tstop 0 0.25n uic
  rusage cputime tranpoints traniter

  let vmid = maximum(v(pwmd)) / 2
  let th = mean(v(vc_src)) - mean(v(vref_src))
  let mth = -th
  let rd = v(rpd) - v(rnd)
  let rp = v(rpp) - v(rnp)
  let rr = v(rpr) - v(rnr)
  let pd = v(pwmd)
  let pr = v(pwmr)

  * amplitude and slope of the undisturbed ramp, cycle 1
  let ta = t0 + t + 0.05e-9
  let tb = t0 + 1.5 * t + 0.05e-9
  meas tran rtop find rr at=$&ta
  meas tran rval find rr at=$&tb
  let ampl[k] = rtop - rval
  let slope[k] = ampl[k] / (t / 2)
  let ceff = cnom / ampl[k]

  * A delays on the copy held in A, cycle 3
  let t30 = t0 + 3 * t
  let t35 = t0 + 3.5 * t
  meas tran xa1 when rr=$&th fall=1 td=$&t30
  meas tran pa1 when pr=$&vmid rise=1 td=$&t30
  meas tran xa2 when rr=$&th rise=1 td=$&t35
  meas tran pa2 when pr=$&vmid fall=1 td=$&t35
  let dra[k] = pa1 - xa1
  let dfa[k] = pa2 - xa2

  * B delays on the test copy, cycle 3, where pwm falls as r falls through -th
  meas tran xb1 when rd=$&mth fall=1 td=$&t30
  meas tran pb1 when pd=$&vmid fall=1 td=$&t30
  meas tran xb2 when rd=$&mth rise=1 td=$&t35
  meas tran pb2 when pd=$&vmid rise=1 td=$&t35
  let dfb[k] = pb1 - xb1
  let drb[k] = pb2 - xb2

  * A widths on the test copy in cycles 1, 4 and 7, each also from its crossings
  let wa = 0
  let ea = 0
  foreach c 1 4 7
    let tc1 = t0 + ($c + 0.2) * t
    let tc2 = t0 + ($c + 0.5) * t
    meas tran ar when pd=$&vmid rise=1 td=$&tc1
    meas tran af when pd=$&vmid fall=1 td=$&tc2
    meas tran xr when rd=$&th fall=1 td=$&tc1
    meas tran xf when rd=$&th rise=1 td=$&tc2
    let wa = wa + (af - ar) / 3
    let ea = ea + ((af - ar) - (xf - xr)) / 3
  end

  * B widths in cycles 2, 3 and 5, from the gap between the ramp-made edges
  let wb = 0
  let eb = 0
  foreach c 2 3 5
    let tc1 = t0 + ($c + 0.2) * t
    let tc2 = t0 + ($c + 0.5) * t
    meas tran bf when pd=$&vmid fall=1 td=$&tc1
    meas tran br when pd=$&vmid rise=1 td=$&tc2
    meas tran yf when rd=$&mth fall=1 td=$&tc1
    meas tran yr when rd=$&mth rise=1 td=$&tc2
    let wb = wb + (t - (br - bf)) / 3
    let eb = eb + ((yr - yf) - (br - bf)) / 3
  end
  let abw[k] = (wa - wb) / t
  let abc[k] = (ea - eb) / t

  * chop-made edges, A to B at cycles 2 and 5, B to A at 4 and 6
  foreach c 2 4 5 6
    let tc = t0 + $c * t
    let tcw = tc - 1e-9
    if $c = 2 | $c = 5
      meas tran ce when pd=$&vmid rise=1 td=$&tcw
      let chopd[j] = ce - (tc + 0.05e-9) - drb[k]
    else
      meas tran ce when pd=$&vmid fall=1 td=$&tcw
      let chopd[j] = ce - (tc + 0.05e-9) - dfa[k]
    end

    * swap charge, the step of r across the change against the copy held in A
    let tw1 = tc - 3.90625e-9 - 0.5e-9
    let tw2 = tc + 4e-9
    meas tran d1 find rd at=$&tw1
    meas tran d2 find rd at=$&tw2
    meas tran p1 find rp at=$&tw1
    meas tran p2 find rp at=$&tw2
    meas tran e1 find rr at=$&tw1
    meas tran e2 find rr at=$&tw2
    let qswap[j] = ((d2 - d1) - (e2 - e1)) * ceff
    let qplain[j] = ((p2 - p1) - (e2 - e1)) * ceff
    let j = j + 1
  end

  * supply current over cycles 1 to 7
  let ti1 = t0 + t
  let ti2 = t0 + 7 * t
  meas tran iav avg i(vdut) from=$&ti1 to=$&ti2
  let icur[k] = -iav
  let k = k + 1
end

let swap_fc = maximum(abs(qswap)) * 1e15
let swap_mean_fc = mean(qswap) * 1e15
let plain_fc = maximum(abs(qplain)) * 1e15
let skew_a = maximum(dfa - dra) - minimum(dfa - dra)
let skew_b = maximum(dfb - drb) - minimum(dfb - drb)
let skew_ps = max(skew_a, skew_b) * 1e12
let delay_rise_ns = max(dra[2], drb[2]) * 1e9
let delay_fall_ns = max(dfa[2], dfb[2]) * 1e9
let slope_mv_ns = slope[2] * 1e-6
let chop_ps = maximum(abs(chopd)) * 1e12
let ab_pct = maximum(abs(abw)) * 100
let ab_cmp_pct = maximum(abs(abc)) * 100
let iavdd_ua = maximum(icur) * 1e6
print qswap qplain chopd
print abw abc dra dfa drb dfb ampl icur
print swap_fc swap_mean_fc plain_fc delay_rise_ns delay_fall_ns slope_mv_ns skew_ps chop_ps ab_pct ab_cmp_pct iavdd_ua
rusage cputime
.endc
.end

ramp generator testbench: four periods cycle by cycle
* ==============================================================================
* ramp.sp   ramp cell over the four periods, through kit buffers
* ==============================================================================

.param tclk  = 3.90625n
.param tsc   = 31.25n
.param tstop = 4.2u
.csparam vdig  = {vdig}
.csparam tclk  = {tclk}
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------------------
Vavdd avdd 0 {vdd}
Vvdig vdig 0 {vdig}
Ibias ibp  0 10u
Rrun  avdd run 1k

* ------------------------------------------------------------------------------
* sequencer outputs: generated PWL, then kit buffers at vdig
* ------------------------------------------------------------------------------
.include $ROOT/benches/ramp_stim.inc
Vsc1   sc1_a   0 pulse(0 {vdig} {tsc/2}  80p 80p {3*tclk-80p} {tsc})
Vsc2   sc2_a   0 pulse(0 {vdig} {tsc/2+4*tclk} 80p 80p {3*tclk-80p} {tsc})

Rup    up_a    up_i    500
Rc7    code7_a code7_i 500
Rc6    code6_a code6_i 500
Rc5    code5_a code5_i 500
Rc4    code4_a code4_i 500
Rc3    code3_a code3_i 500
Rc2    code2_a code2_i 500
Rc1    code1_a code1_i 500
Rc0    code0_a code0_i 500
Rsc1   sc1_a   sc1_i   500
Rsc2   sc2_a   sc2_i   500

Xbup   up    up_i    vdig 0 sg13g2_buf_1
Xbc7   code7 code7_i vdig 0 sg13g2_buf_1
Xbc6   code6 code6_i vdig 0 sg13g2_buf_1
Xbc5   code5 code5_i vdig 0 sg13g2_buf_1
Xbc4   code4 code4_i vdig 0 sg13g2_buf_1
Xbc3   code3 code3_i vdig 0 sg13g2_buf_1
Xbc2   code2 code2_i vdig 0 sg13g2_buf_1
Xbc1   code1 code1_i vdig 0 sg13g2_buf_1
Xbc0   code0 code0_i vdig 0 sg13g2_buf_1
Xbsc1  sc1   sc1_i   vdig 0 sg13g2_buf_1
Xbsc2  sc2   sc2_i   vdig 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* device under test and the comparator inputs it drives
* ------------------------------------------------------------------------------
Xdut avdd vdig 0 ibp run up sc1 sc2 code7 code6 code5 code4 code3 code2 code1 code0 ramp vcen ramp

XMchopr ramp avdd rampin 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XCinr   rampin 0 cap_cmim w=5.8u l=5.8u m=1
XMchopc vcen avdd cenin  0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XCinc   cenin  0 cap_cmim w=5.8u l=5.8u m=1

* reference loop and holding nodes start near their settled values
.ic v(xdut.vx)=0.72 v(xdut.vflt)=0.72 v(xdut.vbn)=0.72 v(xdut.vcomp)=0.72
.ic v(xdut.vg)={0.1*vdd}
.ic v(xdut.vtop)={0.53*vdd}
.ic v(xdut.vcref)={0.378*vdd}
.ic v(xdut.vref)={0.1*vdd}
.ic v(vcen)={0.378*vdd}
.ic v(ramp)={0.53*vdd}
.ic v(xdut.vgp)={vdd-0.95}
.ic v(xdut.sc_lb)=0
.ic v(xdut.sc_la)={vdd}

.options method=trap rshunt=1e12

.control
save v(ramp) v(vcen) v(up) i(vavdd)
tran 1n $&tstop

* cycle c starts at the c-th falling edge of up and turns at the next rise
let vmid   = vdig/2
let first  = 8
let last   = 64
let sum15  = 0
let sum16  = 0
let sum17  = 0
let sum18  = 0
let cnt15  = 0
let cnt16  = 0
let cnt17  = 0
let cnt18  = 0
let upsum  = 0
let dnsum  = 0
let censum = 0
let count  = 0
let c = first
while c le last
  let rise = c + 1
  let next = c + 1
  meas tran tstart when v(up)=$&vmid fall=$&c
  meas tran tturn  when v(up)=$&vmid rise=$&rise
  meas tran tend   when v(up)=$&vmid fall=$&next
  let w0 = tstart - 3n
  let w1 = tstart + 1.5n
  let w2 = tturn - 2n
  let w3 = tturn + 2n
  meas tran top    max v(ramp) from=$&w0 to=$&w1
  meas tran valley min v(ramp) from=$&w2 to=$&w3
  let a0 = tstart + 0.3*(tturn - tstart)
  let a1 = tstart + 0.8*(tturn - tstart)
  let a2 = tturn + 0.2*(tend - tturn)
  let a3 = tturn + 0.7*(tend - tturn)
  meas tran vd0 find v(ramp) at=$&a0
  meas tran vd1 find v(ramp) at=$&a1
  meas tran vu0 find v(ramp) at=$&a2
  meas tran vu1 find v(ramp) at=$&a3
  meas tran vcmid find v(vcen) at=$&tturn
  let dnsum  = dnsum + (vd0 - vd1)/(a1 - a0)
  let upsum  = upsum + (vu1 - vu0)/(a3 - a2)
  let censum = censum + vcmid - (top + valley)/2
  let count  = count + 1
  let vpp    = top - valley
  let period = (tend - tstart)/tclk
  if period lt 15.5
    let sum15 = sum15 + vpp
    let cnt15 = cnt15 + 1
  else
    if period lt 16.5
      let sum16 = sum16 + vpp
      let cnt16 = cnt16 + 1
    else
      if period lt 17.5
        let sum17 = sum17 + vpp
        let cnt17 = cnt17 + 1
      else
        let sum18 = sum18 + vpp
        let cnt18 = cnt18 + 1
      end
    end
  end
  if c eq first
    let top_first = top
  end
  if c eq last
    let top_last = top
    let t_last = tend
  end
  let c = c + 1
end

meas tran t_first when v(up)=$&vmid fall=$&first
meas tran iavg avg i(vavdd) from=$&t_first to=$&t_last

let vpp15 = sum15/cnt15
let vpp16 = sum16/cnt16
let vpp17 = sum17/cnt17
let vpp18 = sum18/cnt18
let vpp_v = (vpp15 + vpp16 + vpp17 + vpp18)/4
let vpp_hi = vpp15
let vpp_lo = vpp15
if vpp16 gt vpp_hi
  let vpp_hi = vpp16
end
if vpp17 gt vpp_hi
  let vpp_hi = vpp17
end
if vpp18 gt vpp_hi
  let vpp_hi = vpp18
end
if vpp16 lt vpp_lo
  let vpp_lo = vpp16
end
if vpp17 lt vpp_lo
  let vpp_lo = vpp17
end
if vpp18 lt vpp_lo
  let vpp_lo = vpp18
end
let match_pct    = (vpp_hi - vpp_lo)/vpp_v*100
let slope_ratio  = upsum/dnsum
let vcen_err_mv  = censum/count*1000
let top_drift_mv = (top_last - top_first)*1000
let iavdd_ua     = -iavg*1e6
print vpp15 vpp16 vpp17 vpp18
print match_pct
print vpp_v
print slope_ratio
print vcen_err_mv
print top_drift_mv
print iavdd_ua
.endc
.end

ramp generator testbench: start from rest, then four periods cycle by cycle
* ==============================================================================
* ramp.sp   ramp from power-up through kit buffers, hopping periods
* ==============================================================================

.param tclk   = 3.90625n
.param trise  = 50n
.param trun   = 2u
.csparam vdig  = {vdig}
.csparam tclk  = {tclk}

* ------------------------------------------------------------------------------
* Supplies from 0 V, bias cell, run
* ------------------------------------------------------------------------------

Vavdd avdd 0 pwl(0 0 {trise} {vdd})
Vvdig vdig 0 pwl(0 0 {trise} {vdig})
Vaux  aux  0 pwl(0 0 {trise} {vdd})
Iibias aux ibias 10u
.include $ROOT/build/xschem/bias.spice
xbias avdd 0 ibias ibp aux aux bias
Vrun  run_a 0 pwl(0 0 {trun} 0 {trun + 0.2n} {vdd})
Rrun  run_a run 1k
Crun  run 0 20f

* ------------------------------------------------------------------------------
* Sequencer outputs: generated PWL through 500 ohm into kit buffers at vdig
* ------------------------------------------------------------------------------

* The stimulus also sets tstop and the first and last judged cycles, which
* start 1 us after run rises.
.include $ROOT/benches/ramp_stim.inc

Rup    up_a     up_i     500
Ru14   unit14_a unit14_i 500
Ru13   unit13_a unit13_i 500
Ru12   unit12_a unit12_i 500
Ru11   unit11_a unit11_i 500
Ru10   unit10_a unit10_i 500
Ru9    unit9_a  unit9_i  500
Ru8    unit8_a  unit8_i  500
Ru7    unit7_a  unit7_i  500
Ru6    unit6_a  unit6_i  500
Ru5    unit5_a  unit5_i  500
Ru4    unit4_a  unit4_i  500
Ru3    unit3_a  unit3_i  500
Ru2    unit2_a  unit2_i  500
Ru1    unit1_a  unit1_i  500
Ru0    unit0_a  unit0_i  500
Rl3    lsb3_a   lsb3_i   500
Rl2    lsb2_a   lsb2_i   500
Rl1    lsb1_a   lsb1_i   500
Rl0    lsb0_a   lsb0_i   500

Xbup  up     up_i     vdig 0 sg13g2_buf_1
Xb14  unit14 unit14_i vdig 0 sg13g2_buf_1
Xb13  unit13 unit13_i vdig 0 sg13g2_buf_1
Xb12  unit12 unit12_i vdig 0 sg13g2_buf_1
Xb11  unit11 unit11_i vdig 0 sg13g2_buf_1
Xb10  unit10 unit10_i vdig 0 sg13g2_buf_1
Xb9   unit9  unit9_i  vdig 0 sg13g2_buf_1
Xb8   unit8  unit8_i  vdig 0 sg13g2_buf_1
Xb7   unit7  unit7_i  vdig 0 sg13g2_buf_1
Xb6   unit6  unit6_i  vdig 0 sg13g2_buf_1
Xb5   unit5  unit5_i  vdig 0 sg13g2_buf_1
Xb4   unit4  unit4_i  vdig 0 sg13g2_buf_1
Xb3   unit3  unit3_i  vdig 0 sg13g2_buf_1
Xb2   unit2  unit2_i  vdig 0 sg13g2_buf_1
Xb1   unit1  unit1_i  vdig 0 sg13g2_buf_1
Xb0   unit0  unit0_i  vdig 0 sg13g2_buf_1
Xbl3  lsb3   lsb3_i   vdig 0 sg13g2_buf_1
Xbl2  lsb2   lsb2_i   vdig 0 sg13g2_buf_1
Xbl1  lsb1   lsb1_i   vdig 0 sg13g2_buf_1
Xbl0  lsb0   lsb0_i   vdig 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Ramp and the comparator gates it drives
* ------------------------------------------------------------------------------

.include $ROOT/spice/ramp.spice

Xdut avdd vdig 0 ibp run up
+ unit14 unit13 unit12 unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0
+ lsb3 lsb2 lsb1 lsb0 ramp vcen ramp

* One input PMOS of the ramp pair on ramp, the vc-pair gate and one ramp-pair
* gate on vcen, each at the comparator's input size with 20 uA.
XMlr  0 ramp srcr srcr sg13_hv_pmos w=5u l=0.45u ng=1 m=1
Ilr   aux srcr 20u
XMlc1 0 vcen src1 src1 sg13_hv_pmos w=5u l=0.45u ng=1 m=1
Ilc1  aux src1 20u
XMlc2 0 vcen src2 src2 sg13_hv_pmos w=5u l=0.45u ng=1 m=1
Ilc2  aux src2 20u
xw_ramp ramp 0 cparasitic c=30f
xw_vcen vcen 0 cparasitic c=30f

.options method=gear reltol=1e-4

.control
save v(ramp) v(vcen) v(up) i(vavdd) v(xdut.xref.vx) v(xdut.tpb) v(xdut.vtop)
tran 0.05n $&tstop 0 0.25n

* reference current settling, taken on the reference resistor's voltage
meas tran vx_end find v(xdut.xref.vx) at=$&tstop
let dev = abs(v(xdut.xref.vx) - vx_end)/vx_end
meas tran t_ref when dev=0.01 cross=last
meas tran vx_max max v(xdut.xref.vx)
let ref_settle_ns    = t_ref*1e9
let ref_overshoot_pct = (vx_max/vx_end - 1)*100

* cycle c starts at the c-th fall of up, turns at the next rise and ends at
* the next fall; the top and valley are the extremes around those edges.
* Falls are counted from the first cycle start, rises after tstart, because up
* also rises once with vdig at power-up.
let vmid    = vdig/2
let sum15   = 0
let sum16   = 0
let sum17   = 0
let sum18   = 0
let cnt15   = 0
let cnt16   = 0
let cnt17   = 0
let cnt18   = 0
let upsum   = 0
let dnsum   = 0
let err_max = 0
let mid_max = 0
let end_max = 0
let top_hi  = 0
let top_lo  = 10
let c = first
while c le last
  meas tran tstart when v(up)=$&vmid fall=$&c
  meas tran tturn  when v(up)=$&vmid rise=1 td=$&tstart
  meas tran tend   when v(up)=$&vmid fall=1 td=$&tturn
  let w0 = tstart - 2n
  let w1 = tstart + 3n
  let w2 = tturn - 2n
  let w3 = tturn + 3n
  meas tran top    max v(ramp) from=$&w0 to=$&w1
  meas tran valley min v(ramp) from=$&w2 to=$&w3
  let half = tturn - tstart
  let a0 = tstart + 0.25*half
  let a1 = tstart + 0.75*half
  let a2 = tturn + 0.25*half
  let a3 = tturn + 0.75*half
  meas tran vd0 find v(ramp) at=$&a0
  meas tran vd1 find v(ramp) at=$&a1
  meas tran vu0 find v(ramp) at=$&a2
  meas tran vu1 find v(ramp) at=$&a3
  let a4 = tend - 1n
  meas tran vc find v(vcen) at=$&a4
  let am = tstart + 0.5*half
  meas tran vcm find v(vcen) at=$&am
  meas tran trs when v(xdut.tpb)=$&vmid fall=1 td=$&tturn
  meas tran vend find v(ramp) at=$&trs
  meas tran vrst find v(xdut.vtop) at=$&trs
  let dnsum = dnsum + (vd0 - vd1)
  let upsum = upsum + (vu1 - vu0)
  let err = vc - (top + valley)/2
  if abs(err) gt abs(err_max)
    let err_max = err
  end
  let err = vcm - (top + valley)/2
  if abs(err) gt abs(mid_max)
    let mid_max = err
  end
  let err = vend - vrst
  if abs(err) gt abs(end_max)
    let end_max = err
  end
  if top gt top_hi
    let top_hi = top
  end
  if top lt top_lo
    let top_lo = top
  end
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
    let t_first = tstart
  end
  if c eq last
    let top_last = top
    let t_last = tend
  end
  let c = c + 1
end

meas tran iavg avg i(vavdd) from=$&t_first to=$&t_last

let vpp15 = sum15/cnt15
let vpp16 = sum16/cnt16
let vpp17 = sum17/cnt17
let vpp18 = sum18/cnt18
let vpp_mean = (vpp15 + vpp16 + vpp17 + vpp18)/4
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

let match_pct       = (vpp_hi - vpp_lo)/vpp_mean*100
let vpp15_mv        = vpp15*1000
let vpp16_mv        = vpp16*1000
let vpp17_mv        = vpp17*1000
let vpp18_mv        = vpp18*1000
let updown_ratio    = upsum/dnsum
let vcen_err_mv     = err_max*1000
let top_drift_mv    = (top_last - top_first)*1000
let vcen_mid_err_mv = mid_max*1000
let top_end_err_mv  = end_max*1000
let top_spread_mv   = (top_hi - top_lo)*1000
let iavdd_ua        = -iavg*1e6
print match_pct vpp15_mv vpp16_mv vpp17_mv vpp18_mv
print updown_ratio vcen_err_mv vcen_mid_err_mv top_end_err_mv top_drift_mv top_spread_mv
print ref_settle_ns ref_overshoot_pct iavdd_ua
.endc
.end

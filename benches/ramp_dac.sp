DAC code ratio of the differential ramp at its operating point
* ============================================================================
* ramp_dac.sp   current of each code through the bridge cascode
* ============================================================================

* One DAC is stepped through the four codes with alter, so a mismatch sample
* compares its own codes. Each figure is the current times N against the mean
* of the four, which is what sets the ramp's amplitude at that N.

* ----------------------------------------------------------------------------
* Supplies, bias, reference and common mode
* ----------------------------------------------------------------------------

Vbat  avdd 0 {vdd}
Vlog  vdig 0 {vdig}
Vaux  aux  0 {vdd}
Iibias aux ibias 10u
.include $ROOT/build/xschem/bias.spice
xbias avdd 0 ibias ibp aux aux bias
xref  avdd vdig 0 ibp vbn vcn vtop vcasp vexp vdump   ramp_ref
xcm   avdd 0 vbn vexp vcm ibp vcas                    ramp_cm
.csparam vlogic = {vdig}

* ----------------------------------------------------------------------------
* Code lines through 500 ohm, bridge held in its falling half of ramp_n
* ----------------------------------------------------------------------------

Vu8   u8_a  0 0
Ru8   u8_a  unit8 500
Vu7   u7_a  0 0
Ru7   u7_a  unit7 500
Vu6   u6_a  0 0
Ru6   u6_a  unit6 500
Vu5   u5_a  0 0
Ru5   u5_a  unit5 500
Vu4   u4_a  0 0
Ru4   u4_a  unit4 500
Vu3   u3_a  0 0
Ru3   u3_a  unit3 500
Vu2   u2_a  0 0
Ru2   u2_a  unit2 500
Vu1   u1_a  0 0
Ru1   u1_a  unit1 500
Vu0   u0_a  0 0
Ru0   u0_a  unit0 500
Vl3   l3_a  0 0
Rl3   l3_a  lsb3 500
Vl2   l2_a  0 0
Rl2   l2_a  lsb2 500
Vl1   l1_a  0 0
Rl1   l1_a  lsb1 500
Vl0   l0_a  0 0
Rl0   l0_a  lsb0 500

Vga   ga_a 0 {vdd}
Rga   ga_a ga 1k
Vgb   gb_a 0 0
Rgb   gb_a gb 1k
Vrun  run  0 {vdd}

* ramp_n sits at the common mode, the middle of its falling half.
Vrn   rn_a 0 {0.378*vdd}
Vmeas rn_a ramp_n 0

.include $ROOT/spice/ramp_dac.spice
xdac    vbn vdig 0 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0
+       lsb3 lsb2 lsb1 lsb0 idac idump                 ramp_dac
xbridge avdd 0 run ga gb idac vcm ramp_p ramp_n runb idump vcas ramp_bridge

* ----------------------------------------------------------------------------
* The four codes
* ----------------------------------------------------------------------------

.control
* N = 15, code 816
alter vu0 = vlogic
alter vu1 = vlogic
alter vu2 = vlogic
alter vu3 = vlogic
alter vu4 = vlogic
alter vu5 = vlogic
alter vu6 = vlogic
alter vu7 = vlogic
alter vu8 = vlogic
alter vl0 = 0
alter vl1 = 0
alter vl2 = 0
alter vl3 = 0
op
let i15 = i(vmeas)
let v15 = v(idac)
setplot const
let i15 = op1.i15
let v15 = op1.v15

* N = 16, code 765
alter vu0 = vlogic
alter vu1 = vlogic
alter vu2 = vlogic
alter vu3 = vlogic
alter vu4 = vlogic
alter vu5 = 0
alter vu6 = 0
alter vu7 = 0
alter vu8 = 0
alter vl0 = vlogic
alter vl1 = 0
alter vl2 = vlogic
alter vl3 = vlogic
op
let i16 = i(vmeas)
let v16 = v(idac)
setplot const
let i16 = op2.i16
let v16 = op2.v16

* N = 17, code 720
alter vu0 = vlogic
alter vu1 = vlogic
alter vu2 = vlogic
alter vu3 = 0
alter vu4 = 0
alter vu5 = 0
alter vu6 = 0
alter vu7 = 0
alter vu8 = 0
alter vl0 = 0
alter vl1 = 0
alter vl2 = 0
alter vl3 = 0
op
let i17 = i(vmeas)
let v17 = v(idac)
setplot const
let i17 = op3.i17
let v17 = op3.v17

* N = 18, code 680
alter vu0 = 0
alter vu1 = 0
alter vu2 = 0
alter vu3 = 0
alter vu4 = 0
alter vu5 = 0
alter vu6 = 0
alter vu7 = 0
alter vu8 = 0
alter vl0 = 0
alter vl1 = 0
alter vl2 = 0
alter vl3 = vlogic
op
let i18 = i(vmeas)
let v18 = v(idac)
setplot const
let i18 = op4.i18
let v18 = op4.v18

let ibar = (i15*15 + i16*16 + i17*17 + i18*18)/4
let dac15_pct = (i15*15/ibar - 1)*100
let dac16_pct = (i16*16/ibar - 1)*100
let dac17_pct = (i17*17/ibar - 1)*100
let dac18_pct = (i18*18/ibar - 1)*100
let dac_spread_pct = max(abs(dac15_pct), max(abs(dac16_pct), max(abs(dac17_pct), abs(dac18_pct))))
let idac16_ua = i16*1e6
let vidac_min = min(v15, min(v16, min(v17, v18)))
print dac15_pct dac16_pct dac17_pct dac18_pct dac_spread_pct idac16_ua vidac_min
.endc
.end

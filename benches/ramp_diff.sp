differential ramp testbench: from rest, flip-flop bridge drive, hopping periods
* ==============================================================================
* ramp_diff.sp   differential ramp through kit flip-flops and buffers
* ==============================================================================

.param tclk   = 3.90625n
.param tedge  = 80p
.param trise  = 50n

* The clock duty comes from the corner's parameters, so a run can move it.

* ------------------------------------------------------------------------------
* Supplies from 0 V through the package, bias cell
* ------------------------------------------------------------------------------

Vbat  bat  0 pwl(0 0 {trise} {vdd})
Rbat  bat  avdd_l 0.2
Lbat  avdd_l avdd 1n
Cavdd avdd 0 200p
Vlog  log  0 pwl(0 0 {trise} {vdig})
Rlog  log  vdig_l 0.2
Llog  vdig_l vdig 1n
Cvdig vdig 0 200p
Vaux  aux  0 pwl(0 0 {trise} {vdd})
Iibias aux ibias 10u
.include $ROOT/build/xschem/bias.spice
xbias avdd 0 ibias ibp aux aux bias

* ------------------------------------------------------------------------------
* Sequencer outputs: generated PWL through 500 ohm into kit cells at vdig
* ------------------------------------------------------------------------------

* The stimulus also sets trun, a quarter period into a falling half, and tstop.
.include $ROOT/benches/ramp_diff_stim.inc
.csparam trun  = {trun}
.csparam tstop = {tstop}

Vrun  run_a 0 pwl(0 0 {trun} 0 {trun + 0.2n} {vdd})
Rrun  run_a run 1k
Crun  run 0 20f

Vclk  clk_a 0 pulse(0 {vdig} {tclk} {tedge} {tedge} {duty*tclk - tedge} {tclk})
Rclk  clk_a clk_i 500
Xbck  clk    clk_i vdig 0 sg13g2_buf_1
Xick  clkn   clk   vdig 0 sg13g2_inv_1
Rsel  sel_a  sel_i 500
Xbsel sel    sel_i vdig 0 sg13g2_buf_1
Xmux  ckff   clk clkn sel vdig 0 sg13g2_mux2_1

Rda   da_a   da_i  500
Rdb   db_a   db_i  500
Xbda  da     da_i  vdig 0 sg13g2_buf_1
Xbdb  db     db_i  vdig 0 sg13g2_buf_1
Xffa  upa upa_n ckff da vdig vdig 0 sg13g2_dfrbp_1
Xffb  upb upb_n ckff db vdig vdig 0 sg13g2_dfrbp_1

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
* Ramp and the comparator pair it drives
* ------------------------------------------------------------------------------

.include $ROOT/spice/ramp_dac.spice
.include $ROOT/spice/ramp_diff.spice

Xdut avdd vdig 0 ibp run upa upb
+ unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 lsb3 lsb2 lsb1 lsb0 ramp_p ramp_n ramp_diff

XMcp  0 ramp_p tail tail sg13_hv_pmos w=5u l=0.45u ng=1 m=1
XMcn  0 ramp_n tail tail sg13_hv_pmos w=5u l=0.45u ng=1 m=1
Itail aux tail 20u
xw_rp ramp_p 0 cparasitic c=30f
xw_rn ramp_n 0 cparasitic c=30f

.control
save v(ramp_p) v(ramp_n) v(upa) v(upb) v(run) i(vbat) v(xdut.vcm) v(xdut.xcentre.vint)
* Steps of at most 0.1 ns. At ss and -40 C a 0.25 ns limit gave a NaN in three
* of four runs, with gear as well, each 0.43 ns after a rising clock edge, on
* the flip-flop clock edge and away from any turn or code step.
tran 1n $&tstop 0 0.1n uic

* r while held, over the last microsecond before run
let r = v(ramp_p) - v(ramp_n)
let t_hold0 = trun - 1u
meas tran hold_max max r from=$&t_hold0 to=$&trun
meas tran hold_min min r from=$&t_hold0 to=$&trun
let t_judge = trun + 2u
meas tran iavg avg i(vbat) from=$&t_judge to=$&tstop
meas tran vcm_avg avg v(xdut.vcm) from=$&t_judge to=$&tstop
meas tran vint_run find v(xdut.xcentre.vint) at=$&t_judge
meas tran vint_end find v(xdut.xcentre.vint) at=$&tstop

let hold_mv  = max(abs(hold_max), abs(hold_min))*1000
let iavdd_ua = -iavg*1e6
let vcm_v    = vcm_avg
print hold_mv iavdd_ua vcm_v vint_run vint_end

wrdata ramp_diff.txt v(ramp_p) v(ramp_n) v(upa) v(run) v(xdut.vcm)
rusage all
.endc
.end

Jaspur balance, differential: A and B pulse widths at pwm for the same vc
* ==============================================================================
* balance_diff.sp   A - B at pwm, differential ramp and pwmcomp_diff
* ==============================================================================

.param tclk   = 3.90625n
.param tedge  = 80p
.param trise  = 50n

* The clock duty comes from the corner's parameters, and a run sweeps it with
* --at duty=0.498,0.502.

* vc steps through three levels, at the duty 1.5 V/vdd and 0.12 below and
* above it on the differential amplitude vpp_share*vdd. The corner sets
* vpp_share, because the amplitude spreads with the rppd and cap_cmim corners
* and a fixed share put the upper level's A pulse across the cycle edge at
* ss_cold 2.7 V. The stimulus places the level times from the fixed
* sequence: the chop starts 64 cycles after run, as in the product, and
* cycles are judged from there.
.param duty_vc = {1.5/vdd}
.param vpp     = {vpp_share*vdd}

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
xbias avdd 0 ibias ibp_ramp aux ibp_comp bias

* ------------------------------------------------------------------------------
* Sequencer outputs: generated PWL through 500 ohm into kit cells at vdig
* ------------------------------------------------------------------------------

.include $ROOT/benches/balance_diff_stim.inc
.csparam t_stop_cs = {t_stop}

Vclk  clk_a 0 pulse(0 {vdig} {tclk} {tedge} {tedge} {duty*tclk - tedge} {tclk})
Rclk  clk_a clk_i 500
Xbck  clk    clk_i vdig 0 sg13g2_buf_1
Xick  clkn   clk   vdig 0 sg13g2_inv_1
Rsel  sel_a  sel_i 500
Xbsel sel    sel_i vdig 0 sg13g2_buf_1
Xmux  ckff   clk clkn sel vdig 0 sg13g2_mux2_1

* bridge sides, the odd-N turn on the inverted clock
Rda   da_a   da_i  500
Rdb   db_a   db_i  500
Xbda  da     da_i  vdig 0 sg13g2_buf_1
Xbdb  db     db_i  vdig 0 sg13g2_buf_1
Xffa  upa upa_n ckff da vdig vdig 0 sg13g2_dfrbp_1
Xffb  upb upb_n ckff db vdig vdig 0 sg13g2_dfrbp_1

* chop and pre on the rising clock, as the cycle start
Rdc   dc_a   dc_i  500
Rdp   dp_a   dp_i  500
Xbdc  dc     dc_i  vdig 0 sg13g2_buf_1
Xbdp  dp     dp_i  vdig 0 sg13g2_buf_1
Xffc  chop chop_n clk dc vdig vdig 0 sg13g2_dfrbp_1
Xffp  pre  pre_n  clk dp vdig vdig 0 sg13g2_dfrbp_1

Rrun  run_a  run_i 500
Xbrun run    run_i vdig 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Level shifters, ramp and comparator as the analog top wires them
* ------------------------------------------------------------------------------

xls_chop avdd vdig 0 chop chop_hv lvlshift
xls_pre  avdd vdig 0 pre  pre_hv  lvlshift
xls_run  avdd vdig 0 run  run_hv  lvlshift

.include $ROOT/spice/ramp_dac.spice
.include $ROOT/spice/ramp_diff.spice

xramp avdd vdig 0 ibp_ramp run_hv upa upb
+     unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 lsb3 lsb2 lsb1 lsb0 ramp_p ramp_n ramp_diff

xpwm  avdd 0 ibp_comp chop_hv pre_hv vc vrefc ramp_p ramp_n pwm pwmcomp_diff

* vrefc from avdd/2. The analog top will take it from the ramp's reference,
* which also sets the ramp's common mode.
xrref1 avdd  vrefc 0 rppd w=0.5u l=250u m=1 b=0
xrref2 vrefc 0     0 rppd w=0.5u l=250u m=1 b=0
xcref  vrefc 0 cap_cmim w=30u l=30u m=1

* Driver input: its inverter and NAND gate, the other NAND input high
xlip  pwmb pwm avdd avdd sg13_hv_pmos w=1u l=0.45u
xlin  pwmb pwm 0 0 sg13_hv_nmos w=0.5u l=0.45u
xlnp1 hon pwm avdd avdd sg13_hv_pmos w=1.5u l=0.45u
xlnp2 hon avdd avdd avdd sg13_hv_pmos w=1.5u l=0.45u
xlnn1 hon pwm nand_mid 0 sg13_hv_nmos w=3u l=0.45u
xlnn2 nand_mid avdd 0 0 sg13_hv_nmos w=3u l=0.45u

* Wire loads as in the analog top
xw_rp    ramp_p  0 cparasitic c=30f
xw_rn    ramp_n  0 cparasitic c=30f
xw_vc    vc      0 cparasitic c=30f
xw_vrefc vrefc   0 cparasitic c=30f
xw_chop  chop_hv 0 cparasitic c=20f
xw_pre   pre_hv  0 cparasitic c=20f
xw_run   run_hv  0 cparasitic c=60f
xw_pwm   pwm     0 cparasitic c=30f

* ------------------------------------------------------------------------------
* vc through the error amplifier's output resistance
* ------------------------------------------------------------------------------

* The threshold on r is vc - vrefc, and the rppd divider holds vrefc at
* avdd/2 at every corner, so vc is placed about vdd/2.
Vvc vc_src 0 pwl(0 {vdd/2 + (duty_vc - 0.62)*vpp}
+                {t_level2} {vdd/2 + (duty_vc - 0.62)*vpp} {t_level2 + 20n} {vdd/2 + (duty_vc - 0.5)*vpp}
+                {t_level3} {vdd/2 + (duty_vc - 0.5)*vpp}  {t_level3 + 20n} {vdd/2 + (duty_vc - 0.38)*vpp})
Rvc vc_src vc 1k

* Level and judge markers for the post script, not connected to the circuit
Vlevel level 0 pwl(0 0 {t_level2} 0 {t_level2 + 20n} 1 {t_level3} 1 {t_level3 + 20n} 2)
Vjudge judge 0 pwl(0 0 {t_judge} 0 {t_judge + 1n} 1)

.options method=gear

.control
save v(upa) v(chop) v(pwm) v(ramp_p) v(ramp_n) v(level) v(judge)
* PSP103 is evaluated at the last iterate after a rejected step, so a step
* longer than 0.25 ns that lands on a regenerative edge can end in a NaN.
tran 1n $&t_stop_cs 0 0.25n uic
rusage trantime tranpoints
wrdata balance_diff_wave.txt v(upa) v(chop) v(pwm) v(ramp_p) v(ramp_n) v(level) v(judge)
.endc
.end

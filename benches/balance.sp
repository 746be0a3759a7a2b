Jaspur balance: A and B pulse widths at pwm for the same vc, ramp and comparator
* ============================================================================
* balance.sp            A - B pulse width at pwm, ramp and comparator
* ============================================================================

.include spice/ramp.spice
.include benches/common/sequencer_harness.spice

.param rst_n_at = 2n
.param en_at    = 20n
.param en_off   = 1
.param en_on    = 2
.param hop1     = 1
.param hop0     = 0
.param chop_on  = 1

* The chop starts 96 cycles after en (about 6.3 us), and the ramp's centre
* settles about 2 us later, so cycles are judged from t_judge. vc then steps
* through three levels about the ramp's own centre, at the duty 1.5 V/vdd and
* 0.12 below and above it on the nominal amplitude 0.285 vdd. The sequence of
* N and chop is the same at every corner, and the level times are placed from
* it: the middle level holds at least two A and two B cycles of every N, and
* the others at least four of each side, with 100 ns to spare.
.param t_judge  = 8.4u
.param t_level2 = 9.6u
.param t_level3 = 12.3u
.param t_stop   = 13.6u
.param duty     = {1.5/vdd}
.param vpp      = {0.285*vdd}

* ----------------------------------------------------------------------------
* Battery, logic supply and bias current
* ----------------------------------------------------------------------------

vbat    bat     0       pwl(0 0 2n {vdd})
rbat    bat     avdd_f  20m
vi_avdd avdd_f  avdd_r  0
ravdd   avdd_r  avdd    1
cavdd   avdd    0       2n
vdigs   vdig    0       pwl(0 0 2n {vdig})
ibias   avdd    ibias   10u

* ----------------------------------------------------------------------------
* vc through the error amplifier's output resistance
* ----------------------------------------------------------------------------

* The ramp sits up to 0.3 V apart across the corners, so vc is offset from a
* follower of vcen, which reads the node and loads it with nothing. A fixed
* vc would put one level outside the ramp at ss_cold 3.6 V.
evc vc_centre 0 vcen 0 1
vvc vc_src vc_centre pwl(0 {(duty - 0.62)*vpp}
+                {t_level2} {(duty - 0.62)*vpp} {t_level2 + 20n} {(duty - 0.5)*vpp}
+                {t_level3} {(duty - 0.5)*vpp}  {t_level3 + 20n} {(duty - 0.38)*vpp})
rvc vc_src vc 1k

* Level and judge markers for the post script, not connected to the circuit
vlevel level 0 pwl(0 0 {t_level2} 0 {t_level2 + 20n} 1 {t_level3} 1 {t_level3 + 20n} 2)
vjudge judge 0 pwl(0 0 {t_judge} 0 {t_judge + 1n} 1)

* ----------------------------------------------------------------------------
* Bias, level shifters, ramp and comparator as the analog top wires them
* ----------------------------------------------------------------------------

xbias     avdd 0 ibias ibp_ramp avdd ibp_comp                        bias
xls_chop  avdd vdig 0 chop chop_hv                                   lvlshift
xls_run   avdd vdig 0 run run_hv                                     lvlshift

xramp avdd vdig 0 ibp_ramp run_hv up
+     unit14 unit13 unit12 unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0
+     lsb3 lsb2 lsb1 lsb0 ramp vcen                                  ramp

xpwm  avdd 0 ibp_comp chop_hv vc ramp vcen pwm                       pwmcomp

* Driver input: its inverter and NAND gate
xlip  pwmb pwm avdd avdd sg13_hv_pmos w=1u l=0.45u
xlin  pwmb pwm 0 0 sg13_hv_nmos w=0.5u l=0.45u
xlnp  hon pwm avdd avdd sg13_hv_pmos w=1.5u l=0.45u
xlnn  hon pwm 0 0 sg13_hv_nmos w=3u l=0.45u

* Wire loads as in the analog top
xw_ramp  ramp    0 cparasitic c=30f
xw_vcen  vcen    0 cparasitic c=30f
xw_vc    vc      0 cparasitic c=30f
xw_chop  chop_hv 0 cparasitic c=20f
xw_run   run_hv  0 cparasitic c=60f
xw_pwm   pwm     0 cparasitic c=30f

.options method=gear xtrtol=7 itl4=100

.csparam t_stop_cs = {t_stop}

.control
save v(up) v(chop) v(pwm) v(ramp) v(level) v(judge)
* PSP103 is evaluated at the last iterate after a rejected step, so a step
* longer than 0.25 ns that lands on a regenerative edge can end in a NaN.
tran 1n $&t_stop_cs 0 0.25n uic
rusage trantime tranpoints
wrdata balance_wave.txt v(up) v(chop) v(pwm) v(ramp) v(level) v(judge)
.endc
.end

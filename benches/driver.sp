driver: dead times, notch, high-side width, gate edges and switch resistance
* ==========================================================================
* driver.sp   driver and power stage into the output filter
* ==========================================================================

.param period = 62.5n
.param duty   = {1.5 / vdd + 0.03}
.param tedge  = 200p
.param tnotch = 3.90625n
.param vtn    = 0.6
.param vtp    = 0.6
.param vdio   = -0.3

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vdrv  pvdd_drv 0 pwl(0 0 2n {vdd})
vpwr  pvdd_pwr 0 pwl(0 0 2n {vdd})
vrun  run_src  0 pwl(0 0 5n 0 5.2n {vdd})
rrun  run_src  run 200
vpwm  pwm_src  0 pulse({vdd} 0 20n {tedge} {tedge} {period*(1-duty)} {period})
rpwm  pwm_src  pwm 200

* notch mid-way through every low interval
vnot  not_src  0 pulse(0 {vdd} {20n + period*(1-duty)/2 - tnotch/2} {tedge} {tedge} {tnotch} {period})
rnot  not_src  notch 200

* ----------------------------------------------------------------------------
* Driver and power stage
* ----------------------------------------------------------------------------
xdrv  pvdd_drv 0 run pwm notch gp gn driver
xpwr  pvdd_pwr 0 gp gn sw powerstage

* ----------------------------------------------------------------------------
* Output filter and 150 mA load
* ----------------------------------------------------------------------------
vil   sw sw_l 0
l1    sw_l lx 470n ic=0.15
rl    lx vout 0.15
cout  vout vc 470n ic=1.5
resr  vc 0 20m
iload vout 0 0.15

.csparam vtn    = {vtn}
.csparam vtpl   = {vdd - vtp}
.csparam vdio   = {vdio}
.csparam v10    = {0.1 * vdd}
.csparam v90    = {0.9 * vdd}
.csparam vmid   = {vdd / 2}
.csparam vsup   = {vdd}
.csparam tstart = {20n + 2 * period}
.csparam tstop  = {20n + 4 * period}
.csparam tpw    = {period * duty}
.csparam period = {period}

.options method=gear reltol=1e-4
.control
save gp gn sw pwm notch vout i(vdrv) i(vpwr) i(vil)
tran 10p 300n 0 50p uic

* high-side conduction against the pwm pulse, both at half supply
meas tran pwm_on  when v(pwm)=vmid rise=1 td=tstart
meas tran pwm_off when v(pwm)=vmid fall=1 td=pwm_on
meas tran sw_on   when v(sw)=vmid rise=1 td=pwm_on
meas tran sw_off  when v(sw)=vmid fall=1 td=sw_on

* low side off when sw drops below vdio, on when it rises back through it
meas tran dio1_in  when v(sw)=vdio fall=1 td=pwm_on
meas tran dio2_out when v(sw)=vdio rise=1 td=sw_off
meas tran dio3_in  when v(sw)=vdio fall=1 td=dio2_out
meas tran dio3_out when v(sw)=vdio rise=1 td=dio3_in

* gate edges, 10 to 90 %
meas tran gp_fall trig v(gp) val=v90 fall=1 td=pwm_on targ v(gp) val=v10 fall=1 td=pwm_on
meas tran gp_rise trig v(gp) val=v10 rise=1 td=pwm_off targ v(gp) val=v90 rise=1 td=pwm_off
meas tran gn_rise trig v(gn) val=v10 rise=1 td=pwm_off targ v(gn) val=v90 rise=1 td=pwm_off
meas tran gn_fall trig v(gn) val=v90 fall=1 td=pwm_on targ v(gn) val=v10 fall=1 td=pwm_on

* switch resistance mid-way through each conduction interval
let thalf = sw_on + tpw / 2
meas tran vsw_hs find v(sw) at=thalf
meas tran il_hs  find i(vil) at=thalf
let tlow = dio2_out + (period - tpw) / 4
meas tran vsw_ls find v(sw) at=tlow
meas tran il_ls  find i(vil) at=tlow

* supply currents over two whole periods
meas tran idrv avg i(vdrv) from=tstart to=tstop
meas tran ipwr avg i(vpwr) from=tstart to=tstop

let hs_width_err_ps = ((sw_off - sw_on) - (pwm_off - pwm_on)) * 1e12
let d_ns = (sw_on - dio1_in) * 1e9
let td_ns = (dio2_out - sw_off) * 1e9
let notch_ns = (dio3_out - dio3_in) * 1e9
let notch_err_ps = (notch_ns - d_ns - td_ns) * 1e3
let gp_fall_ns = gp_fall * 1e9
let gp_rise_ns = gp_rise * 1e9
let gn_rise_ns = gn_rise * 1e9
let gn_fall_ns = gn_fall * 1e9
let ron_hs_ohm = (vsup - vsw_hs) / il_hs
let ron_ls_ohm = -vsw_ls / il_ls
let igate_ma = -idrv * 1e3
let ipwr_ma = -ipwr * 1e3
print hs_width_err_ps d_ns td_ns notch_ns notch_err_ps gp_fall_ns gp_rise_ns gn_rise_ns gn_fall_ns ron_hs_ohm ron_ls_ohm igate_ma ipwr_ma
.endc
.end

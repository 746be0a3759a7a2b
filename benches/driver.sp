driver: dead time, gate edges, switch resistance and gate-drive current
* ==========================================================================
* driver.sp   driver and power stage into the output filter
* ==========================================================================

.param period = 62.5n
.param duty   = {1.5 / vdd + 0.02}
.param tedge  = 200p
.param vtn    = 0.6
.param vtp    = 0.6

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vdrv  pvdd_drv 0 pwl(0 0 2n {vdd})
vpwr  pvdd_pwr 0 pwl(0 0 2n {vdd})
vrun  run_src  0 pwl(0 0 5n 0 5.2n {vdd})
rrun  run_src  run 200
vpwm  pwm_src  0 pulse({vdd} 0 20n {tedge} {tedge} {period*(1-duty)} {period})
rpwm  pwm_src  pwm 200

* ----------------------------------------------------------------------------
* Driver and power stage
* ----------------------------------------------------------------------------
xdrv  pvdd_drv 0 run pwm gp gn driver
xpwr  pvdd_pwr 0 gp gn sw powerstage

* ----------------------------------------------------------------------------
* Output filter and 100 mA load
* ----------------------------------------------------------------------------
vil   sw sw_l 0
l1    sw_l lx 470n ic=0.1
rl    lx vout 0.15
cout  vout vc 470n ic=1.5
resr  vc 0 20m
iload vout 0 0.1

.csparam vtn    = {vtn}
.csparam vtpl   = {vdd - vtp}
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
save gp gn sw pwm vout i(vdrv) i(vpwr) i(vil)
tran 10p 300n uic

* dead time at the threshold crossings, sw rising then falling
meas tran gn_off when v(gn)=vtn fall=1 td=tstart
meas tran gp_on  when v(gp)=vtpl fall=1 td=tstart
meas tran gp_off when v(gp)=vtpl rise=1 td=tstart
meas tran gn_on  when v(gn)=vtn rise=1 td=gp_off

* gate edges, 10 to 90 %
meas tran gp_fall trig v(gp) val=v90 fall=1 td=tstart targ v(gp) val=v10 fall=1 td=tstart
meas tran gp_rise trig v(gp) val=v10 rise=1 td=tstart targ v(gp) val=v90 rise=1 td=tstart
meas tran gn_rise trig v(gn) val=v10 rise=1 td=tstart targ v(gn) val=v90 rise=1 td=tstart
meas tran gn_fall trig v(gn) val=v90 fall=1 td=tstart targ v(gn) val=v10 fall=1 td=tstart

* switch resistance mid-way through each conduction interval
let thalf = gp_on + tpw / 2
meas tran vsw_hs find v(sw) at=thalf
meas tran il_hs  find i(vil) at=thalf
let tlow = gn_on + (period - tpw) / 2
meas tran vsw_ls find v(sw) at=tlow
meas tran il_ls  find i(vil) at=tlow

* supply currents over two whole periods
meas tran idrv avg i(vdrv) from=tstart to=tstop
meas tran ipwr avg i(vpwr) from=tstart to=tstop

let dead_rise_ns = (gp_on - gn_off) * 1e9
let dead_fall_ns = (gn_on - gp_off) * 1e9
let gp_fall_ns = gp_fall * 1e9
let gp_rise_ns = gp_rise * 1e9
let gn_rise_ns = gn_rise * 1e9
let gn_fall_ns = gn_fall * 1e9
let ron_hs_ohm = (vsup - vsw_hs) / il_hs
let ron_ls_ohm = -vsw_ls / il_ls
let igate_ma = -idrv * 1e3
let ipwr_ma = -ipwr * 1e3
print dead_rise_ns dead_fall_ns gp_fall_ns gp_rise_ns gn_rise_ns gn_fall_ns ron_hs_ohm ron_ls_ohm igate_ma ipwr_ma
.endc
.end

* Jaspur converter: regulation, load step and ripple with hop and chop
* ============================================================================
* converter.sp          Whole converter from rest, 20 mA to 150 mA step
* ============================================================================

.include benches/common/converter_harness.spice

.param rst_n_at = 2n
.param en_at    = 20n
.param en_off   = 1
.param en_on    = 2
.param t_ref    = 2.2u
.param t_soft   = 2u
.param hop1     = 1
.param hop0     = 0
.param chop_on  = 1
.param t_step   = 12u
.param t_stop   = 20u

* ----------------------------------------------------------------------------
* Reference and load
* ----------------------------------------------------------------------------

* run rises 32 cycles after en (about 2.1 us), so the soft start begins just
* after it. The load follows the soft start, so no current is drawn below 0 V.
vref  vref_src 0 pwl(0 0 {t_ref} 0 {t_ref + t_soft} 0.75)
rref  vref_src vref_in 1k
cref  vref_in  0 10p

iload vout 0 pwl(0 0 {t_ref} 0 {t_ref + t_soft} 20m {t_step} 20m {t_step + 10n} 150m)

.options method=gear xtrtol=7 itl4=100

.csparam t_step_cs = {t_step}
.csparam t_stop_cs = {t_stop}

.control
save v(vout) v(sw) v(upa) v(chop) v(xdut.pwm)
* PSP103 is evaluated at the last iterate after a rejected step, so a step
* longer than 0.25 ns that lands on a regenerative edge can end in a NaN.
tran 1n $&t_stop_cs 0 0.25n uic

* settled 20 mA window just before the step, with its settling slope
let t20a = t_step_cs - 1.5u
let t20m = t_step_cs - 0.75u
let t20b = t_step_cs
meas tran vout_20 avg v(vout) from=$&t20a to=$&t20b
meas tran vout_20_early avg v(vout) from=$&t20a to=$&t20m
meas tran vout_20_late avg v(vout) from=$&t20m to=$&t20b

* load step window
let tsa = t_step_cs
let tsb = t_step_cs + 3u
meas tran vout_step_min min v(vout) from=$&tsa to=$&tsb
meas tran vout_step_max max v(vout) from=$&tsa to=$&tsb

* settled 150 mA window, last 3 us, at least 5 us after the step
let t150a = t_stop_cs - 3u
let t150m = t_stop_cs - 1.5u
meas tran vout_150 avg v(vout) from=$&t150a to=$&t_stop_cs
meas tran vout_150_early avg v(vout) from=$&t150a to=$&t150m
meas tran vout_150_late avg v(vout) from=$&t150m to=$&t_stop_cs
meas tran vout_150_min min v(vout) from=$&t150a to=$&t_stop_cs
meas tran vout_150_max max v(vout) from=$&t150a to=$&t_stop_cs

let err_20 = abs(vout_20 - 1.5) / 1.5 * 100
let err_150 = abs(vout_150 - 1.5) / 1.5 * 100
let vout_err_pct = (err_20 ge err_150) * err_20 + (err_20 lt err_150) * err_150
let drop_mv = 1000 * (vout_20 - vout_step_min)
let rise_mv = 1000 * (vout_step_max - vout_20)
let step_mv = (drop_mv ge rise_mv) * drop_mv + (drop_mv lt rise_mv) * rise_mv
let ripple_mv = 1000 * (vout_150_max - vout_150_min)
let slope_20_mv_us = 1000 * (vout_20_late - vout_20_early) / 0.75
let slope_150_mv_us = 1000 * (vout_150_late - vout_150_early) / 1.5
print vout_err_pct ripple_mv step_mv vout_20 vout_150 slope_20_mv_us slope_150_mv_us

wrdata converter_wave.txt v(vout) v(sw) v(upa) v(chop) v(xdut.pwm)
.endc
.end

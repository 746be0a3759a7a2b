* Jaspur converter: regulation, load step and ripple with hop and chop
* ============================================================================
* converter.sp          Whole converter, 20 mA to 150 mA step
* ============================================================================

.include benches/common/converter_harness.spice

.param rst_n_at = 2n
.param en_at    = 500n
.param t_ref    = 700n
.param hop1     = 1
.param hop0     = 0
.param chop_on  = 1
.param t_step   = 5u
.param t_stop   = 12u

* ----------------------------------------------------------------------------
* Reference and load
* ----------------------------------------------------------------------------

* A 2 us soft start brings the output up without the burst that a release
* into a charged output gives; the 10 us start-up is the startup bench's.
vref  vref_src 0 pwl(0 0 {t_ref} 0 {t_ref + 2u} 0.75)
rref  vref_src vref_in 1k
cref  vref_in  0 10p

* The load follows the soft start, so no current is drawn below 0 V
iload vout 0 pwl(0 0 {t_ref} 0 {t_ref + 2u} 20m {t_step} 20m {t_step + 10n} 150m)

.options method=gear xtrtol=7 itl4=100

.csparam t_step_cs = {t_step}
.csparam t_stop_cs = {t_stop}

.control
save v(vout) v(sw) v(up) v(chop) v(xdut.pwm) v(xdut.vc) i(vi_avdd) i(vi_pvdd)
tran 1n $&t_stop_cs 0 1n uic

* settled 20 mA window just before the step
let t20a = t_step_cs - 1.5u
let t20b = t_step_cs
meas tran vout_20 avg v(vout) from=$&t20a to=$&t20b

* load step window
let tsa = t_step_cs
let tsb = t_step_cs + 3u
meas tran vout_step_min min v(vout) from=$&tsa to=$&tsb
meas tran vout_step_max max v(vout) from=$&tsa to=$&tsb

* settled 150 mA window, last 3 us
let t150a = t_stop_cs - 3u
meas tran vout_150 avg v(vout) from=$&t150a to=$&t_stop_cs
meas tran vout_150_min min v(vout) from=$&t150a to=$&t_stop_cs
meas tran vout_150_max max v(vout) from=$&t150a to=$&t_stop_cs

let err_20 = abs(vout_20 - 1.5) / 1.5 * 100
let err_150 = abs(vout_150 - 1.5) / 1.5 * 100
let vout_err_pct = (err_20 ge err_150) * err_20 + (err_20 lt err_150) * err_150
let drop_mv = 1000 * (vout_20 - vout_step_min)
let rise_mv = 1000 * (vout_step_max - vout_20)
let step_mv = (drop_mv ge rise_mv) * drop_mv + (drop_mv lt rise_mv) * rise_mv
let ripple_mv = 1000 * (vout_150_max - vout_150_min)
print vout_err_pct ripple_mv step_mv vout_20 vout_150

wrdata converter_wave.txt v(vout) v(sw) v(up) v(chop) v(xdut.pwm)
.endc
.end

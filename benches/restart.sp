* Jaspur restart: en low and high again into a charged output
* ============================================================================
* restart.sp            Whole converter, restart into a charged output
* ============================================================================

.include benches/common/converter_harness.spice

.param rst_n_at = 2n
.param en_at    = 20n
.param t_ref    = 2.2u
.param hop1     = 1
.param hop0     = 0
.param chop_on  = 1
.param en_off   = 10u
.param en_on    = 11u
.param t_stop   = 17u

* ----------------------------------------------------------------------------
* Reference, enable and load
* ----------------------------------------------------------------------------

* The reference keeps 0.75 V through the restart, so the loop starts from a
* clamped vc into an output that has only sagged under the 20 mA load.
vref  vref_src 0 pwl(0 0 {t_ref} 0 {t_ref + 2u} 0.75)
rref  vref_src vref_in 1k
cref  vref_in  0 10p

iload vout 0 pwl(0 0 {t_ref} 0 {t_ref + 2u} 20m)

.options method=gear xtrtol=7 itl4=100

.csparam t_stop_cs = {t_stop}
.csparam t_on_cs   = {en_on}
.csparam t_off_cs  = {en_off}

.control
save v(vout) v(sw)
tran 1n $&t_stop_cs 0 0.25n uic

* peak after the restart, and the level it left from
let tb = t_off_cs - 1u
meas tran vout_before avg v(vout) from=$&tb to=$&t_off_cs
meas tran vout_release min v(vout) from=$&t_off_cs to=$&t_on_cs
meas tran vout_restart_peak max v(vout) from=$&t_on_cs to=$&t_stop_cs
meas tran vout_restart_min min v(vout) from=$&t_on_cs to=$&t_stop_cs
meas tran sw_restart_peak max v(sw) from=$&t_on_cs to=$&t_stop_cs
print vout_before vout_release vout_restart_peak vout_restart_min sw_restart_peak
.endc
.end

* Jaspur start-up: Vout peak on the 10 us soft-start ramp
* ============================================================================
* startup.sp            Whole converter from 0 V, 20 mA
* ============================================================================

.include benches/common/converter_harness.spice

.param rst_n_at = 2n
.param en_at    = 20n
.param en_off   = 1
.param en_on    = 2
.param hop1     = 1
.param hop0     = 0
.param chop_on  = 1
.param t_ref    = 2.2u
.param t_stop   = 15u

* ----------------------------------------------------------------------------
* Reference and load
* ----------------------------------------------------------------------------

vref  vref_src 0 pwl(0 0 {t_ref} 0 {t_ref + 10u} 0.75)
rref  vref_src vref_in 1k
cref  vref_in  0 10p

rload vout 0 75

.options method=gear xtrtol=7 itl4=100

.csparam t_stop_cs = {t_stop}

.control
save v(vout)
tran 1n $&t_stop_cs 0 0.25n uic
let tea = t_stop_cs - 0.5u
meas tran vout_peak max v(vout)
meas tran vout_end avg v(vout) from=$&tea to=$&t_stop_cs
print vout_peak vout_end
.endc
.end

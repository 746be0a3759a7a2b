* Jaspur start-up from 0 V on the soft-start reference
* ============================================================================
* startup.sp            Whole converter from 0 V, 20 mA, chop enabled
* ============================================================================

.include benches/common/converter_harness.spice

.param rst_n_at = 2n
.param en_at    = 500n
.param hop1     = 1
.param hop0     = 0
.param chop_on  = 1
.param t_ref    = 800n
.param t_stop   = 12.5u

* ----------------------------------------------------------------------------
* Soft-start reference and load
* ----------------------------------------------------------------------------

* vref rises from 0 to 0.75 V in 10 us, after run has risen
vref  vref_src 0 pwl(0 0 {t_ref} 0 {t_ref + 10u} 0.75)
rref  vref_src vref_in 1k
cref  vref_in  0 10p

rload vout 0 75

.options method=gear xtrtol=7 itl4=100

.csparam t_stop_cs = {t_stop}

.control
save v(vout)
tran 1n $&t_stop_cs 0 1n uic
meas tran vout_peak max v(vout)
meas tran vout_end avg v(vout) from=12u to=12.5u
print vout_peak vout_end
.endc
.end

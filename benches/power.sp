* Jaspur efficiency and controller current at 100 mA
* ============================================================================
* power.sp              Whole converter at 100 mA from a near-steady start
* ============================================================================

.include benches/common/converter_harness.spice

.param rst_n_at = 2n
.param en_at    = 500n
.param t_ref    = 700n
.param hop1     = 1
.param hop0     = 0
.param chop_on  = 1
.param t_stop   = 9u

* ----------------------------------------------------------------------------
* Reference and load
* ----------------------------------------------------------------------------

* A 2 us soft start brings the output up without the burst that a release
* into a charged output gives; the 10 us start-up is the startup bench's.
vref  vref_src 0 pwl(0 0 {t_ref} 0 {t_ref + 2u} 0.75)
rref  vref_src vref_in 1k
cref  vref_in  0 10p

rload vout 0 15

.options method=gear xtrtol=7 itl4=100

.csparam t_stop_cs = {t_stop}
.csparam vdd_cs    = {vdd}
.csparam vdig_cs   = {vdig}

.control
save v(vout) i(vi_pvdd) i(vi_avdd) i(vi_vdig)
tran 1n $&t_stop_cs 0 1n uic

* last 4 us, after the loop has settled
let ta = t_stop_cs - 4u
meas tran vout_rms rms v(vout) from=$&ta to=$&t_stop_cs
meas tran ipvdd avg i(vi_pvdd) from=$&ta to=$&t_stop_cs
meas tran iavdd avg i(vi_avdd) from=$&ta to=$&t_stop_cs
meas tran ivdig avg i(vi_vdig) from=$&ta to=$&t_stop_cs

let pout = vout_rms * vout_rms / 15
let pin = vdd_cs * (ipvdd + iavdd) + vdig_cs * ivdig
let eff_pct = 100 * pout / pin
let ictl_ma = 1000 * (iavdd + ivdig)
let iavdd_ma = 1000 * iavdd
let ivdig_ma = 1000 * ivdig
print eff_pct ictl_ma iavdd_ma ivdig_ma vout_rms
.endc
.end

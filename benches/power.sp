* Jaspur power: efficiency and controller current at 100 mA
* ============================================================================
* power.sp              Whole converter from rest into 15 ohm
* ============================================================================

.include benches/common/converter_harness.spice

.param rst_n_at = 2n
.param en_at    = 20n
.param en_off   = 1
.param en_on    = 2
.param t_ref    = 2.2u
.param hop1     = 1
.param hop0     = 0
.param chop_on  = 1
.param t_stop   = 12.5u

* ----------------------------------------------------------------------------
* Reference and load
* ----------------------------------------------------------------------------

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
tran 1n $&t_stop_cs 0 0.25n uic

* window after the chop has started, with its settling slope
let ta = t_stop_cs - 3u
let tm = t_stop_cs - 1.5u
meas tran vout_rms rms v(vout) from=$&ta to=$&t_stop_cs
meas tran vout_early avg v(vout) from=$&ta to=$&tm
meas tran vout_late avg v(vout) from=$&tm to=$&t_stop_cs
meas tran ipvdd avg i(vi_pvdd) from=$&ta to=$&t_stop_cs
meas tran iavdd avg i(vi_avdd) from=$&ta to=$&t_stop_cs
meas tran ivdig avg i(vi_vdig) from=$&ta to=$&t_stop_cs

let pout = vout_rms * vout_rms / 15
let pin = vdd_cs * (ipvdd + iavdd) + vdig_cs * ivdig
let eff_pct = 100 * pout / pin
let ictl_ma = 1000 * (iavdd + ivdig)
let iavdd_ma = 1000 * iavdd
let ivdig_ma = 1000 * ivdig
let slope_mv_us = 1000 * (vout_late - vout_early) / 1.5
print eff_pct ictl_ma iavdd_ma ivdig_ma vout_rms slope_mv_us
.endc
.end

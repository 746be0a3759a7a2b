lvlshift: delay both ways and static current
* ==========================================================================
* lvlshift.sp   level shifter delay and static current
* ==========================================================================

.param tedge = 100p

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdig  vdig 0 {vdig}
vstim stim 0 pulse(0 {vdig} 2n {tedge} {tedge} 10n 20n)
xbuf  in stim vdig 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------
xdut avdd vdig 0 in out lvlshift

* Load: chop inverter and switch gates of the comparator
xlp  outb out avdd avdd sg13_hv_pmos w=4u l=0.45u
xln  outb out 0 0 sg13_hv_nmos w=2u l=0.45u
cl   out 0 20f

.csparam vmid_in  = {vdig/2}
.csparam vmid_out = {vdd/2}

.control
save v(in) v(out) i(vavdd)
tran 5p 40n uic

meas tran tr_rise trig v(in) val=vmid_in rise=1 td=15n targ v(out) val=vmid_out rise=1 td=15n
meas tran tr_fall trig v(in) val=vmid_in fall=1 td=25n targ v(out) val=vmid_out fall=1 td=25n
meas tran iq_high avg i(vavdd) from=30n to=32n
meas tran iq_low  avg i(vavdd) from=38n to=40n

let rise_ns = tr_rise * 1e9
let fall_ns = tr_fall * 1e9
let delay_ns = max(rise_ns, fall_ns)
let istatic_na = max(abs(iq_high), abs(iq_low)) * 1e9
print rise_ns fall_ns delay_ns istatic_na
.endc
.end

erramp open-loop figures
* ============================================================================
* erramp.sp        error amplifier open loop into the type-III network
* ============================================================================

.param vcdc = 1.1
.csparam vddv = {vdd}

* ----------------------------------------------------------------------------
* Open loop, closed at DC only
* ----------------------------------------------------------------------------
* The inductor holds inn at vc - 0.35 V so vc sits at its working level, and
* the large capacitor grounds inn for the test signal.
vdd1   avdd1 0 {vdd}
ib1    ibp1 0 10u
vrun1  runs1 0 {vdd}
rrun1  runs1 run1 1k
vref1  refs1 0 dc 0.75 ac 1
rref1  refs1 inp1 1k
vfb1   fb1 0 1.5
x1     avdd1 0 ibp1 run1 inp1 inn1 vc1 erramp
xn1    avdd1 0 run1 fb1 inn1 vc1 comp3
xl1    0 vc1 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1
vsh1   vc1 sh1 {vcdc - 0.75}
lfb1   sh1 inn1 1e6
cgnd1  inn1 0 1

* ----------------------------------------------------------------------------
* Output swing, inn held and inp swept
* ----------------------------------------------------------------------------
vdd2   avdd2 0 {vdd}
ib2    ibp2 0 10u
vrun2  run2 0 {vdd}
vin2   inp2 0 0.75
vinn2  inn2 0 0.75
x2     avdd2 0 ibp2 run2 inp2 inn2 vc2 erramp
xl2    0 vc2 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1

* ----------------------------------------------------------------------------
* Run low, fb at its working level, vref settled
* ----------------------------------------------------------------------------
vdd3   avdd3 0 {vdd}
ib3    ibp3 0 10u
vrun3  runs3 0 0
rrun3  runs3 run3 1k
vref3  inp3 0 0.75
vfb3   fb3 0 1.5
x3     avdd3 0 ibp3 run3 inp3 inn3 vc3 erramp
xn3    avdd3 0 run3 fb3 inn3 vc3 comp3
xl3    0 vc3 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1

.control
save vc1 vc2 vc3 inn3 xn3.z2 vdd1#branch
ac dec 40 1 10g
let phase = 180 / pi * cph(v(vc1))
meas ac gain_db find vdb(vc1) at=10
meas ac gbw_hz when vdb(vc1)=0
meas ac phase_gbw_deg find phase at=gbw_hz
let pm = 180 + phase_gbw_deg
print gain_db gbw_hz phase_gbw_deg
echo "erramp_pm_deg = $&pm"

dc vin2 0.73 0.77 20u
let gain = deriv(v(vc2))
meas dc swing_lo_v find v(vc2) when gain=1000 rise=1
meas dc swing_hi_v find v(vc2) when gain=1000 fall=last
let swing_top = vddv - swing_hi_v
print swing_lo_v swing_hi_v
echo "swing_top_v = $&swing_top"

tran 2n 2u
meas tran iavdd avg i(vdd1) from=1u to=2u
let isupply = -iavdd * 1e6
meas tran runlow_vc_v find v(vc3) at=2u
meas tran runlow_inn_v find v(inn3) at=2u
meas tran runlow_z2_v find v(xn3.z2) at=2u
let c2mv = (runlow_inn_v - runlow_vc_v) * 1000
let c1mv = (runlow_z2_v - runlow_inn_v) * 1000
echo "isupply_ua = $&isupply"
echo "runlow_c1_mv = $&c1mv"
echo "runlow_c2_mv = $&c2mv"
.endc
.end

* ============================================================================
* ramp_diff.spice   differential ramp over its leaf cells
* ============================================================================

.subckt ramp_diff avdd vdig vss ibp run upa upb
+ unit14 unit13 unit12 unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0
+ lsb3 lsb2 lsb1 lsb0 ramp_p ramp_n

* ----------------------------------------------------------------------------
* Reference and common mode
* ----------------------------------------------------------------------------

xref    avdd vdig vss ibp vbn vcn vtop vcasp vexp vdump        ramp_ref
xcm     avdd vss vbn vexp vcm                                  ramp_cm

* ----------------------------------------------------------------------------
* Bridge drive, bridge and centring loop
* ----------------------------------------------------------------------------

* Both sides get their own shifter, so each turn sees one rising and one
* falling shifter edge and the next turn the same pair swapped.
xlsa    avdd vdig vss upa ga                                   lvlshift
xlsb    avdd vdig vss upb gb                                   lvlshift
xbridge avdd vss run ga gb idac vcm ramp_p ramp_n runb idump   ramp_bridge
xcentre avdd vss ibp vbn runb ga gb vcm ramp_p ramp_n          ramp_centre

* ----------------------------------------------------------------------------
* DAC: 15 steered units of 16 LSB and the binary cells
* ----------------------------------------------------------------------------

xu0  vbn unit0  idac idump vdig vss    ramp_sunit
xu1  vbn unit1  idac idump vdig vss    ramp_sunit
xu2  vbn unit2  idac idump vdig vss    ramp_sunit
xu3  vbn unit3  idac idump vdig vss    ramp_sunit
xu4  vbn unit4  idac idump vdig vss    ramp_sunit
xu5  vbn unit5  idac idump vdig vss    ramp_sunit
xu6  vbn unit6  idac idump vdig vss    ramp_sunit
xu7  vbn unit7  idac idump vdig vss    ramp_sunit
xu8  vbn unit8  idac idump vdig vss    ramp_sunit
xu9  vbn unit9  idac idump vdig vss    ramp_sunit
xu10 vbn unit10 idac idump vdig vss    ramp_sunit
xu11 vbn unit11 idac idump vdig vss    ramp_sunit
xu12 vbn unit12 idac idump vdig vss    ramp_sunit
xu13 vbn unit13 idac idump vdig vss    ramp_sunit
xu14 vbn unit14 idac idump vdig vss    ramp_sunit
xbin vbn lsb3 lsb2 lsb1 lsb0 idac idump vdig vss               ramp_sbinary

* ----------------------------------------------------------------------------
* Wire loads between the cells
* ----------------------------------------------------------------------------

xw_idac  idac  vss cparasitic c=40f
xw_idump idump vss cparasitic c=40f
xw_vbn   vbn   vss cparasitic c=40f
xw_vcn   vcn   vss cparasitic c=10f
xw_vtop  vtop  vss cparasitic c=5f
xw_vcasp vcasp vss cparasitic c=5f
xw_vexp  vexp  vss cparasitic c=10f
xw_vdump vdump vss cparasitic c=5f
xw_vcm   vcm   vss cparasitic c=20f
xw_ga    ga    vss cparasitic c=15f
xw_gb    gb    vss cparasitic c=15f
xw_upa   upa   vss cparasitic c=5f
xw_upb   upb   vss cparasitic c=5f
xw_rp    ramp_p vss cparasitic c=10f
xw_rn    ramp_n vss cparasitic c=10f

.ends ramp_diff

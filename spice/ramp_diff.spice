* ============================================================================
* ramp_diff.spice   differential ramp over its leaf cells
* ============================================================================

.subckt ramp_diff avdd vdig vss ibp run upa upb
+ unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 lsb3 lsb2 lsb1 lsb0 ramp_p ramp_n

* ----------------------------------------------------------------------------
* Reference and common mode
* ----------------------------------------------------------------------------

xref    avdd vdig vss ibp vbn vcn vtop vcasp vexp vdump        ramp_ref
xcm     avdd vss vbn vexp vcm ibp vcas                         ramp_cm

* ----------------------------------------------------------------------------
* Bridge drive, bridge and centring loop
* ----------------------------------------------------------------------------

* Both sides get their own shifter, so each turn sees one rising and one
* falling shifter edge and the next turn the same pair swapped.
xlsa    avdd vdig vss upa ga                                   lvlshift
xlsb    avdd vdig vss upb gb                                   lvlshift
xbridge avdd vss run ga gb idac vcm ramp_p ramp_n runb idump vcas ramp_bridge
xcentre avdd vss ibp vbn runb ga gb vcm ramp_p ramp_n          ramp_centre

* ----------------------------------------------------------------------------
* DAC: 10-bit code 12240/N
* ----------------------------------------------------------------------------

xdac    vbn vdig vss unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0
+       lsb3 lsb2 lsb1 lsb0 idac idump                         ramp_dac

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
xw_vcas  vcas  vss cparasitic c=20f
xw_ga    ga    vss cparasitic c=15f
xw_gb    gb    vss cparasitic c=15f
xw_upa   upa   vss cparasitic c=5f
xw_upb   upb   vss cparasitic c=5f
xw_rp    ramp_p vss cparasitic c=10f
xw_rn    ramp_n vss cparasitic c=10f

.ends ramp_diff

* ============================================================================
* ramp.spice   ramp generator over its leaf cells
* ============================================================================

.subckt ramp avdd vdig vss ibp run up
+ unit14 unit13 unit12 unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0
+ lsb3 lsb2 lsb1 lsb0 ramp vcen

* ----------------------------------------------------------------------------
* Reference, timing and steering, restore and centre
* ----------------------------------------------------------------------------

xref   avdd vdig vss ibp vbn vcn vtop vcasp vexp vdump              ramp_ref
xsteer avdd vdig vss up idac vbn vcn vcasp vdump run ramp tpb vpb     ramp_steer
xvcen  vss vbn run tpb vpb ramp vtop vexp vcen                      ramp_vcen

* ----------------------------------------------------------------------------
* DAC: 15 units of 16 LSB and the binary cells
* ----------------------------------------------------------------------------

xu0  vbn unit0  idac vss    ramp_unit
xu1  vbn unit1  idac vss    ramp_unit
xu2  vbn unit2  idac vss    ramp_unit
xu3  vbn unit3  idac vss    ramp_unit
xu4  vbn unit4  idac vss    ramp_unit
xu5  vbn unit5  idac vss    ramp_unit
xu6  vbn unit6  idac vss    ramp_unit
xu7  vbn unit7  idac vss    ramp_unit
xu8  vbn unit8  idac vss    ramp_unit
xu9  vbn unit9  idac vss    ramp_unit
xu10 vbn unit10 idac vss    ramp_unit
xu11 vbn unit11 idac vss    ramp_unit
xu12 vbn unit12 idac vss    ramp_unit
xu13 vbn unit13 idac vss    ramp_unit
xu14 vbn unit14 idac vss    ramp_unit
xbin vbn lsb3 lsb2 lsb1 lsb0 idac vss                               ramp_binary

* ----------------------------------------------------------------------------
* Wire loads inside the ramp core
* ----------------------------------------------------------------------------

xw_idac idac vss cparasitic c=40f
xw_vbn  vbn  vss cparasitic c=40f
xw_vcn  vcn  vss cparasitic c=10f
xw_tpb  tpb  vss cparasitic c=5f
xw_vpb  vpb  vss cparasitic c=5f
xw_vtop vtop vss cparasitic c=10f
xw_vexp vexp vss cparasitic c=10f

.ends ramp

* ============================================================================
* sequencer_io.spice    Kit output buffers of the sequencer
* ============================================================================

* Each sequencer output leaves its flip-flop through one of these buffers,
* so every logic input of an analog block sees a kit cell's edge.
.subckt sequencer_io vdig vss
+ d_unit14 d_unit13 d_unit12 d_unit11 d_unit10 d_unit9 d_unit8 d_unit7
+ d_unit6 d_unit5 d_unit4 d_unit3 d_unit2 d_unit1 d_unit0
+ d_lsb3 d_lsb2 d_lsb1 d_lsb0 d_up d_chop d_notch d_run
+ unit14 unit13 unit12 unit11 unit10 unit9 unit8 unit7
+ unit6 unit5 unit4 unit3 unit2 unit1 unit0
+ lsb3 lsb2 lsb1 lsb0 up chop notch run

* ----------------------------------------------------------------------------
* Thermometer cells
* ----------------------------------------------------------------------------

xb_unit14 unit14 d_unit14 vdig vss sg13g2_buf_1
xb_unit13 unit13 d_unit13 vdig vss sg13g2_buf_1
xb_unit12 unit12 d_unit12 vdig vss sg13g2_buf_1
xb_unit11 unit11 d_unit11 vdig vss sg13g2_buf_1
xb_unit10 unit10 d_unit10 vdig vss sg13g2_buf_1
xb_unit9  unit9  d_unit9  vdig vss sg13g2_buf_1
xb_unit8  unit8  d_unit8  vdig vss sg13g2_buf_1
xb_unit7  unit7  d_unit7  vdig vss sg13g2_buf_1
xb_unit6  unit6  d_unit6  vdig vss sg13g2_buf_1
xb_unit5  unit5  d_unit5  vdig vss sg13g2_buf_1
xb_unit4  unit4  d_unit4  vdig vss sg13g2_buf_1
xb_unit3  unit3  d_unit3  vdig vss sg13g2_buf_1
xb_unit2  unit2  d_unit2  vdig vss sg13g2_buf_1
xb_unit1  unit1  d_unit1  vdig vss sg13g2_buf_1
xb_unit0  unit0  d_unit0  vdig vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Binary cells
* ----------------------------------------------------------------------------

xb_lsb3   lsb3   d_lsb3   vdig vss sg13g2_buf_1
xb_lsb2   lsb2   d_lsb2   vdig vss sg13g2_buf_1
xb_lsb1   lsb1   d_lsb1   vdig vss sg13g2_buf_1
xb_lsb0   lsb0   d_lsb0   vdig vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Turn, chop, notch and run
* ----------------------------------------------------------------------------

xb_up     up     d_up     vdig vss sg13g2_buf_2
xb_chop   chop   d_chop   vdig vss sg13g2_buf_1
xb_notch  notch  d_notch  vdig vss sg13g2_buf_1
xb_run    run    d_run    vdig vss sg13g2_buf_1

.ends sequencer_io
